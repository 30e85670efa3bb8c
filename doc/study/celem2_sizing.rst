.. ==============================================================================
.. celem2_sizing.rst   keeper sizing of both C-element structures
.. ==============================================================================
.. Written by tools/size_celem2.py from cells/celem2_1.sp,
.. cells/study/celem2_conventional.sp, cells/celem2_1.arcs, cells/inv_1.sp,
.. benches/slow_slope.sp, benches/celem2_targets.sp, signoff/shareddiff.toml
.. and rules/hs333.py.

Sizing of the two C-element structures
======================================

1. Run
------

The figures below come from ``taskset -c 0,1,2,3,4,5 .venv/bin/python -m
tools.size_celem2 --workers 6`` at commit 6df0bd2. The command made 1805
ngspice runs of benches/slow_slope.sp, 1740 of them under mismatch, 110 runs of
the characteriser's deck (58 on schematic netlists and 52 on extracted ones)
and 52 runs of benches/celem2_targets.sp, with 28 syntheses and 26 extractions,
on 6 workers. They took 5919 s of ngspice CPU time, 206 s of synthesis CPU
time, 59 s of extraction CPU time and 1038 s of wall time. Synthesis has no
time limit, only the synthesiser's own limits by count.

The thresholds and their spread under mismatch are at schematic level, with the
kit's libs.tech/combined models and no wiring. The delays and energies that the
choice of section 6 weighs come from each set's extracted netlist.

2. Bench
--------

The C-element drives inv_1, both at schematic level (cells/inv_1.sp). For each
input, both inputs are first set low, the other input is raised and the
measured input ramps up over 50 us, which gives V_TH where Q crosses VDD/2. The
other input is then lowered and the measured input ramps down, which gives
V_TL. A ramp on which Q does not cross VDD/2 reads VDD. V_IL and V_IH are the
unity-gain points of a second inv_1 on a DC sweep of the same deck, as the
table below gives for each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD V
     - temperature C
     - V_IL V
     - V_IH V
   * - tt
     - tt
     - 1.8
     - 25
     - 0.658
     - 0.923
   * - ss
     - ss
     - 1.6
     - 100
     - 0.665
     - 0.879

The largest time step is 10 ns. Section 7 compares it with finer and coarser
steps.

Each set also runs the same bench through tools/mismatch.py under the tt_mm and
ss_mm sections of the kit's models, with mc_mm_switch set, once for each of
seeds 1 to 30. On each seed every device draws its own deviation, so each seed
is one die. A seed whose run fails or whose Q never switches counts as a failed
sample.

The sites come from shareddiff.synth with rules/hs333.py on the set's netlist,
and the area is the sites' width times the row height, 1.5984 um2 a site. Where
a conventional set folds a device into fewer fingers than the committed *.hint
order lines name, its netlist holds the hint's count with a *.hint fingers
line, so that every conventional set is drawn in the committed row.

Each set that draws is written to GDS with a LEF abstract under
build/size_celem2/, in a folder of its own, and extracted there by ``signoff
extract`` through a configuration that names only that cell, with parasitics rc
as signoff/shareddiff.toml sets them for celem2_1. A set whose extraction fails
keeps that failure as its figure.

The bench delay is the figure of the binding delay rows, from
benches/celem2_targets.sp run by ngspice on the extracted netlist with the
kit's models of each corner and one thread. Each input ramps with a slew of 100
ps from 20 % to 80 %, Q drives 10 fF, and the figure is the worst of the deck's
four delays, A and B to Q rising and falling, at 50 %. The conventional cell
enters the deck through a wrapper subcircuit named celem2_1.

The delay and the energy come from the characteriser's own deck
(shareddiff.char.measure_cell) on the extracted netlist with the arcs of
cells/celem2_1.arcs, at the middle point of its grid, a slew of 0.1225 ns from
20 % to 80 % and a load of 0.005477 pF. Each arc takes its worst side state.
The worst delay is the largest of the four A and B to Q arcs. The energy of a
cycle is the internal energy of one rise and one fall of Q, half the sum of the
four arcs' energies, without the load's C V^2.

The same deck on each set's schematic netlist gives the schematic delay, which
ranked the sets before this sweep and is kept beside the others to show how far
extraction moves each set. The slew and the schematic energy of the earlier
sweep are left out, since no rule weighs the slew and the extracted energy
replaces the schematic one.

3. Aim
------

The binding rows are V_TL < V_TH and V_TH < V_IH for each input at tt and ss,
on the nominal figures. V_IL < V_TL is a stretch row (design review finding
R4). A row counts as held only above 0, since a cell that switches on neither
ramp reads V_TH = V_TL = VDD and so 0.

The margin rule of section 9.1 of the architecture binds as well, for each
input at each corner. No sample may fail, all 30 must hold V_TL < V_TH, and the
nominal V_TH - V_TL must be at least the limit 3 x 1.28 x s, where s is the
standard deviation of the 30 samples of V_TH - V_TL and 1.28 x s the one-sided
95 % upper confidence bound of the standard deviation for 30 samples (design
review finding M1). A set holds when both binding rows and the margin rule hold
for both inputs at both corners.

Sets W1 to W8 and C1 to C8 are those of the earlier sweep at commit 504cd18,
which sized to a margin of 0.10 V, judged here under the rule above. The later
sets weaken the keeper of W6 and of C7 in steps, longer, narrower or loaded by
a smaller output inverter, because every millivolt of margin beyond the limit
is bought with delay and energy. C12 to C14 weaken in the same way the keeper
of C5, whose P stack is 1.0 um against the 0.42 um of C7. A weak-feedback
keeper at 0.42 um and L 1.0 um is the least the rules allow, so W13 widens the
P stack instead. F1 and F2 fold the P stack and the output P into two fingers
each for speed, beyond the area goal, for information. Each verdict below names
what fails.

4. Weak-feedback structure
--------------------------

The size sets tried follow, each device role as W / L in um. The devices of
each role are named in section 6.

.. list-table::
   :header-rows: 1

   * - set
     - P stack
     - N stack
     - P keeper
     - N keeper
     - output P
     - output N
     - note
   * - W1
     - 1.335 / 0.15
     - 0.65 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.74 / 0.15
     - 0.85 / 0.15
     - plan, keeper at L 0.73 um
   * - W2
     - 1.335 / 0.15
     - 0.65 / 0.15
     - 0.42 / 1.0
     - 0.42 / 1.0
     - 1.0 / 0.15
     - 0.85 / 0.15
     - plan, keeper at L 1.0 um
   * - W3
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 0.42 / 0.5
     - 0.42 / 0.5
     - 0.74 / 0.15
     - 0.85 / 0.15
     - plan's failing row, P stack 1.0 um, keeper at L 0.5 um
   * - W4
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.74 / 0.15
     - 0.85 / 0.15
     - W1 with the N stack at one whole finger
   * - W5
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 1.0
     - 0.42 / 1.0
     - 1.0 / 0.15
     - 0.85 / 0.15
     - W2 with the N stack at one whole finger
   * - W6
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W4 with a wider output inverter, the earlier sweep's choice
   * - W7
     - 2.67 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.9 / 0.15
     - 0.85 / 0.15
     - W6 with each P stack device in two fingers and the output N in one
   * - W8
     - 2.67 / 0.15
     - 1.7 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.9 / 0.15
     - 0.85 / 0.15
     - W7 with each N stack device in two fingers as well
   * - W9
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.85
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W6 with the N keeper at L 0.85 um
   * - W10
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 1.0
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W6 with the N keeper at L 1.0 um
   * - W11
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 1.0
     - 0.42 / 1.0
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W6 with both keepers at L 1.0 um
   * - W12
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 1.0
     - 0.8 / 0.15
     - 1.7 / 0.15
     - W10 with the output P at 0.8 um
   * - W13
     - 1.6 / 0.15
     - 0.85 / 0.15
     - 0.42 / 1.0
     - 0.42 / 1.0
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W11 with the P stack in two fingers of 0.8 um, since its keeper is the least the rules allow
   * - F1
     - 2.67 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.3
     - 0.42 / 0.3
     - 1.8 / 0.15
     - 1.7 / 0.15
     - P stack and output P in two fingers each, keeper at L 0.3 um
   * - F2
     - 2.67 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.5
     - 0.42 / 0.5
     - 1.8 / 0.15
     - 1.7 / 0.15
     - F1 with the keeper at L 0.5 um

The nominal thresholds of each set follow in volts. Each least margin names its
input.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - A V_TH
     - A V_TL
     - B V_TH
     - B V_TL
     - least V_TH - V_TL
     - least V_IH - V_TH
     - least V_TL - V_IL
   * - W1
     - tt
     - 0.753
     - 0.515
     - 0.769
     - 0.402
     - 0.238 (A)
     - 0.154 (B)
     - -0.256 (B)
   * - W1
     - ss
     - 0.761
     - 0.533
     - 0.773
     - 0.443
     - 0.228 (A)
     - 0.106 (B)
     - -0.222 (B)
   * - W2
     - tt
     - 0.726
     - 0.600
     - 0.738
     - 0.514
     - 0.126 (A)
     - 0.186 (B)
     - -0.144 (B)
   * - W2
     - ss
     - 0.730
     - 0.594
     - 0.735
     - 0.523
     - 0.136 (A)
     - 0.143 (B)
     - -0.142 (B)
   * - W3
     - tt
     - 0.788
     - 1.800
     - 1.800
     - 1.800
     - -1.012 (A)
     - -0.877 (B)
     - 1.142 (A)
   * - W3
     - ss
     - 0.800
     - 0.268
     - 0.820
     - 0.161
     - 0.532 (A)
     - 0.058 (B)
     - -0.504 (B)
   * - W4
     - tt
     - 0.728
     - 0.515
     - 0.739
     - 0.402
     - 0.212 (A)
     - 0.184 (B)
     - -0.256 (B)
   * - W4
     - ss
     - 0.731
     - 0.533
     - 0.738
     - 0.443
     - 0.198 (A)
     - 0.140 (B)
     - -0.222 (B)
   * - W5
     - tt
     - 0.703
     - 0.600
     - 0.711
     - 0.514
     - 0.103 (A)
     - 0.212 (B)
     - -0.143 (B)
   * - W5
     - ss
     - 0.702
     - 0.594
     - 0.705
     - 0.523
     - 0.108 (A)
     - 0.174 (B)
     - -0.142 (B)
   * - W6
     - tt
     - 0.730
     - 0.539
     - 0.743
     - 0.438
     - 0.191 (A)
     - 0.181 (B)
     - -0.220 (B)
   * - W6
     - ss
     - 0.732
     - 0.547
     - 0.741
     - 0.465
     - 0.185 (A)
     - 0.137 (B)
     - -0.200 (B)
   * - W7
     - tt
     - 0.726
     - 0.717
     - 0.738
     - 0.685
     - 0.009 (A)
     - 0.186 (B)
     - 0.027 (B)
   * - W7
     - ss
     - 0.730
     - 0.683
     - 0.737
     - 0.653
     - 0.047 (A)
     - 0.142 (B)
     - -0.013 (B)
   * - W8
     - tt
     - 0.656
     - 0.717
     - 0.661
     - 0.685
     - -0.061 (A)
     - 0.262 (B)
     - 0.027 (B)
   * - W8
     - ss
     - 0.652
     - 0.683
     - 0.654
     - 0.652
     - -0.031 (A)
     - 0.225 (B)
     - -0.013 (B)
   * - W9
     - tt
     - 0.730
     - 0.583
     - 0.743
     - 0.497
     - 0.147 (A)
     - 0.181 (B)
     - -0.161 (B)
   * - W9
     - ss
     - 0.732
     - 0.579
     - 0.741
     - 0.508
     - 0.154 (A)
     - 0.137 (B)
     - -0.157 (B)
   * - W10
     - tt
     - 0.730
     - 0.626
     - 0.743
     - 0.555
     - 0.104 (A)
     - 0.181 (B)
     - -0.103 (B)
   * - W10
     - ss
     - 0.732
     - 0.611
     - 0.741
     - 0.551
     - 0.121 (A)
     - 0.137 (B)
     - -0.114 (B)
   * - W11
     - tt
     - 0.707
     - 0.626
     - 0.717
     - 0.555
     - 0.081 (A)
     - 0.206 (B)
     - -0.103 (B)
   * - W11
     - ss
     - 0.704
     - 0.611
     - 0.710
     - 0.551
     - 0.093 (A)
     - 0.169 (B)
     - -0.114 (B)
   * - W12
     - tt
     - 0.731
     - 0.628
     - 0.744
     - 0.559
     - 0.103 (A)
     - 0.180 (B)
     - -0.099 (B)
   * - W12
     - ss
     - 0.733
     - 0.613
     - 0.742
     - 0.554
     - 0.120 (A)
     - 0.137 (B)
     - -0.111 (B)
   * - W13
     - tt
     - 0.708
     - 0.675
     - 0.717
     - 0.627
     - 0.032 (A)
     - 0.207 (B)
     - -0.031 (B)
   * - W13
     - ss
     - 0.704
     - 0.649
     - 0.710
     - 0.605
     - 0.055 (A)
     - 0.169 (B)
     - -0.060 (B)
   * - F1
     - tt
     - 0.802
     - 0.546
     - 0.828
     - 0.458
     - 0.256 (A)
     - 0.095 (B)
     - -0.200 (B)
   * - F1
     - ss
     - 0.814
     - 0.556
     - 0.839
     - 0.486
     - 0.258 (A)
     - 0.040 (B)
     - -0.179 (B)
   * - F2
     - tt
     - 0.758
     - 0.654
     - 0.775
     - 0.605
     - 0.103 (A)
     - 0.149 (B)
     - -0.053 (B)
   * - F2
     - ss
     - 0.766
     - 0.639
     - 0.779
     - 0.598
     - 0.126 (A)
     - 0.099 (B)
     - -0.068 (B)

The margin V_TH - V_TL of each input under mismatch follows, with the nominal
figure, the mean and standard deviation s of the 30 samples, the limit that the
nominal figure must reach, and the least sample with its seed.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - input
     - nominal mV
     - mean mV
     - s mV
     - limit mV
     - worst sample mV
     - verdict
   * - W1
     - tt
     - A
     - 237.9
     - 241.3
     - 17.7
     - 68.0
     - 193.2 (seed 22)
     - holds
   * - W1
     - tt
     - B
     - 367.1
     - 363.3
     - 26.1
     - 100.2
     - 313.1 (seed 17)
     - holds
   * - W1
     - ss
     - A
     - 228.1
     - 232.9
     - 17.3
     - 66.3
     - 188.5 (seed 22)
     - holds
   * - W1
     - ss
     - B
     - 330.1
     - 327.8
     - 24.9
     - 95.5
     - 280.7 (seed 17)
     - holds
   * - W2
     - tt
     - A
     - 126.1
     - 130.3
     - 17.1
     - 65.6
     - 87.6 (seed 25)
     - holds
   * - W2
     - tt
     - B
     - 223.3
     - 220.3
     - 24.7
     - 94.9
     - 170.6 (seed 4)
     - holds
   * - W2
     - ss
     - A
     - 136.2
     - 141.0
     - 17.0
     - 65.2
     - 99.6 (seed 25)
     - holds
   * - W2
     - ss
     - B
     - 212.1
     - 210.4
     - 23.9
     - 91.9
     - 162.3 (seed 4)
     - holds
   * - W3
     - tt
     - A
     - -1012.0
     - 740.5
     - 47.7
     - 417.7
     - 672.5 (seed 22)
     - fails: seeds 1 3 4 5 6 7 9 10 11 12 13 14 15 16 18 19 20 21 23 24 25 26 27 28 29 30 failed; 4 good samples, fewer than 30; nominal -1.0120 V is under 3 x 2.92 x 0.0477 V = 0.4177 V
   * - W3
     - tt
     - B
     - 0.0
     - 780.1
     - 18.4
     - 161.3
     - 760.5 (seed 22)
     - fails: seeds 1 3 4 5 6 7 9 10 11 12 13 14 15 16 18 19 20 21 23 24 25 26 27 28 29 30 failed; 4 good samples, fewer than 30; nominal 0.0000 V is under 3 x 2.92 x 0.0184 V = 0.1613 V
   * - W3
     - ss
     - A
     - 532.3
     - 534.7
     - 27.5
     - 105.7
     - 447.0 (seed 22)
     - holds
   * - W3
     - ss
     - B
     - 659.3
     - 655.9
     - 30.0
     - 115.2
     - 593.0 (seed 22)
     - holds
   * - W4
     - tt
     - A
     - 212.3
     - 215.0
     - 16.4
     - 62.8
     - 169.5 (seed 22)
     - holds
   * - W4
     - tt
     - B
     - 336.9
     - 333.1
     - 24.6
     - 94.6
     - 285.4 (seed 17)
     - holds
   * - W4
     - ss
     - A
     - 197.8
     - 201.6
     - 15.7
     - 60.2
     - 160.3 (seed 22)
     - holds
   * - W4
     - ss
     - B
     - 295.5
     - 293.1
     - 23.3
     - 89.6
     - 248.3 (seed 17)
     - holds
   * - W5
     - tt
     - A
     - 102.9
     - 106.3
     - 15.6
     - 60.1
     - 67.3 (seed 22)
     - holds
   * - W5
     - tt
     - B
     - 196.6
     - 193.9
     - 23.2
     - 89.0
     - 148.9 (seed 4)
     - holds
   * - W5
     - ss
     - A
     - 108.1
     - 112.3
     - 15.5
     - 59.4
     - 75.1 (seed 22)
     - holds
   * - W5
     - ss
     - B
     - 181.3
     - 179.7
     - 22.3
     - 85.8
     - 136.5 (seed 4)
     - holds
   * - W6
     - tt
     - A
     - 191.0
     - 194.5
     - 16.0
     - 61.4
     - 150.8 (seed 22)
     - holds
   * - W6
     - tt
     - B
     - 304.9
     - 302.2
     - 23.9
     - 91.6
     - 256.5 (seed 17)
     - holds
   * - W6
     - ss
     - A
     - 185.2
     - 189.5
     - 15.7
     - 60.5
     - 148.7 (seed 22)
     - holds
   * - W6
     - ss
     - B
     - 276.2
     - 274.6
     - 23.0
     - 88.2
     - 231.0 (seed 17)
     - holds
   * - W7
     - tt
     - A
     - 9.3
     - 13.0
     - 14.4
     - 55.2
     - -23.5 (seed 25)
     - fails: seeds 21 22 25 26 27: V_TL >= V_TH; nominal 0.0093 V is under 3 x 1.28 x 0.0144 V = 0.0552 V
   * - W7
     - tt
     - B
     - 52.7
     - 50.3
     - 19.9
     - 76.5
     - 9.6 (seed 4)
     - fails: nominal 0.0527 V is under 3 x 1.28 x 0.0199 V = 0.0765 V
   * - W7
     - ss
     - A
     - 46.7
     - 50.8
     - 14.3
     - 54.7
     - 15.5 (seed 25)
     - fails: nominal 0.0467 V is under 3 x 1.28 x 0.0143 V = 0.0547 V
   * - W7
     - ss
     - B
     - 84.3
     - 83.0
     - 19.6
     - 75.2
     - 42.9 (seed 4)
     - holds
   * - W8
     - tt
     - A
     - -60.9
     - -58.4
     - 11.0
     - 42.4
     - -87.2 (seed 22)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30: V_TL >= V_TH; nominal -0.0609 V is under 3 x 1.28 x 0.0110 V = 0.0424 V
   * - W8
     - tt
     - B
     - -23.8
     - -25.8
     - 16.6
     - 63.7
     - -58.4 (seed 17)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 20 21 22 23 24 25 26 28 29 30: V_TL >= V_TH; nominal -0.0238 V is under 3 x 1.28 x 0.0166 V = 0.0637 V
   * - W8
     - ss
     - A
     - -31.3
     - -28.5
     - 11.1
     - 42.8
     - -56.3 (seed 22)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30: V_TL >= V_TH; nominal -0.0313 V is under 3 x 1.28 x 0.0111 V = 0.0428 V
   * - W8
     - ss
     - B
     - 1.4
     - 0.2
     - 16.3
     - 62.4
     - -31.3 (seed 17)
     - fails: seeds 2 4 5 8 13 14 15 17 21 22 23 25 28 29: V_TL >= V_TH; nominal 0.0014 V is under 3 x 1.28 x 0.0163 V = 0.0624 V
   * - W9
     - tt
     - A
     - 146.9
     - 150.8
     - 15.7
     - 60.4
     - 110.4 (seed 22)
     - holds
   * - W9
     - tt
     - B
     - 245.7
     - 243.4
     - 23.2
     - 89.2
     - 199.1 (seed 17)
     - holds
   * - W9
     - ss
     - A
     - 153.8
     - 158.1
     - 15.7
     - 60.1
     - 119.5 (seed 22)
     - holds
   * - W9
     - ss
     - B
     - 233.3
     - 232.2
     - 22.6
     - 86.7
     - 189.6 (seed 17)
     - holds
   * - W10
     - tt
     - A
     - 104.0
     - 108.4
     - 15.5
     - 59.5
     - 70.5 (seed 22)
     - holds
   * - W10
     - tt
     - B
     - 187.2
     - 185.6
     - 22.8
     - 87.4
     - 141.8 (seed 4)
     - holds
   * - W10
     - ss
     - A
     - 121.3
     - 126.1
     - 15.6
     - 59.8
     - 89.6 (seed 22)
     - holds
   * - W10
     - ss
     - B
     - 190.1
     - 189.1
     - 22.3
     - 85.6
     - 146.2 (seed 4)
     - holds
   * - W11
     - tt
     - A
     - 81.5
     - 85.7
     - 15.5
     - 59.3
     - 47.4 (seed 22)
     - holds
   * - W11
     - tt
     - B
     - 161.6
     - 159.4
     - 22.6
     - 86.8
     - 115.8 (seed 4)
     - holds
   * - W11
     - ss
     - A
     - 93.3
     - 97.7
     - 15.5
     - 59.4
     - 60.9 (seed 22)
     - holds
   * - W11
     - ss
     - B
     - 158.4
     - 157.1
     - 22.1
     - 84.9
     - 114.1 (seed 4)
     - holds
   * - W12
     - tt
     - A
     - 102.8
     - 106.9
     - 15.5
     - 59.5
     - 69.1 (seed 22)
     - holds
   * - W12
     - tt
     - B
     - 185.0
     - 182.9
     - 22.7
     - 87.3
     - 139.0 (seed 4)
     - holds
   * - W12
     - ss
     - A
     - 120.1
     - 124.7
     - 15.6
     - 59.7
     - 88.5 (seed 25)
     - holds
   * - W12
     - ss
     - B
     - 187.8
     - 187.0
     - 22.3
     - 85.6
     - 144.0 (seed 4)
     - holds
   * - W13
     - tt
     - A
     - 32.2
     - 36.2
     - 15.0
     - 57.5
     - -0.5 (seed 25)
     - fails: seed 25: V_TL >= V_TH; nominal 0.0322 V is under 3 x 1.28 x 0.0150 V = 0.0575 V
   * - W13
     - tt
     - B
     - 90.1
     - 88.3
     - 21.4
     - 82.3
     - 45.4 (seed 4)
     - holds
   * - W13
     - ss
     - A
     - 55.2
     - 59.7
     - 15.0
     - 57.7
     - 24.0 (seed 25)
     - fails: nominal 0.0552 V is under 3 x 1.28 x 0.0150 V = 0.0577 V
   * - W13
     - ss
     - B
     - 104.5
     - 103.4
     - 21.1
     - 81.0
     - 61.5 (seed 4)
     - holds
   * - F1
     - tt
     - A
     - 256.2
     - 259.3
     - 15.9
     - 61.1
     - 212.4 (seed 22)
     - holds
   * - F1
     - tt
     - B
     - 370.4
     - 367.4
     - 23.1
     - 88.7
     - 321.7 (seed 22)
     - holds
   * - F1
     - ss
     - A
     - 258.4
     - 262.0
     - 15.4
     - 59.2
     - 218.2 (seed 22)
     - holds
   * - F1
     - ss
     - B
     - 352.9
     - 351.0
     - 22.2
     - 85.1
     - 308.8 (seed 22)
     - holds
   * - F2
     - tt
     - A
     - 103.3
     - 107.1
     - 14.6
     - 56.2
     - 69.0 (seed 22)
     - holds
   * - F2
     - tt
     - B
     - 170.0
     - 167.9
     - 20.6
     - 79.0
     - 129.4 (seed 17)
     - holds
   * - F2
     - ss
     - A
     - 126.3
     - 130.9
     - 14.5
     - 55.7
     - 94.5 (seed 22)
     - holds
   * - F2
     - ss
     - B
     - 181.7
     - 180.5
     - 20.1
     - 77.3
     - 142.9 (seed 4)
     - holds

The figures of section 2 and the size of each set follow, with the set's
verdict under section 3. Each bench delay names its worst edge, and the ratio
is that of section 6.

.. list-table::
   :header-rows: 1

   * - set
     - bench tt ps
     - bench ss ps
     - ratio
     - delay tt ps
     - delay ss ps
     - schematic delay tt ps
     - schematic delay ss ps
     - energy tt fJ
     - energy ss fJ
     - sites
     - area um2
     - verdict
   * - W1
     - 269.0 (A fall)
     - 324.7 (B rise)
     - 1.2338
     - 256.4
     - 301.5
     - 183.1
     - 211.3
     - 65.2
     - 47.8
     - 7
     - 11.19
     - holds
   * - W2
     - 250.9 (A fall)
     - 311.7 (A fall)
     - 1.1509
     - 240.3
     - 294.9
     - 176.6
     - 213.8
     - 66.8
     - 50.5
     - 7
     - 11.19
     - holds
   * - W3
     - -
     - 619.7 (A fall)
     - -
     - -
     - 573.2
     - -
     - 386.1
     - -
     - 61.6
     - 6
     - 9.59
     - fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, B V_TH < V_IH at tt, A margin at tt, B margin at tt
   * - W4
     - 271.9 (A fall)
     - 324.1 (A fall)
     - 1.2472
     - 259.1
     - 305.6
     - 185.0
     - 213.0
     - 66.0
     - 48.5
     - 7
     - 11.19
     - holds
   * - W5
     - 253.5 (A fall)
     - 315.6 (A fall)
     - 1.1627
     - 242.6
     - 298.5
     - 178.5
     - 215.3
     - 67.5
     - 51.2
     - 7
     - 11.19
     - holds
   * - W6
     - 250.2 (A fall)
     - 300.3 (A fall)
     - 1.1478
     - 244.3
     - 290.7
     - 177.2
     - 205.8
     - 70.7
     - 52.6
     - 8
     - 12.79
     - holds
   * - W7
     - 222.2 (B rise)
     - 298.4 (B rise)
     - 1.0191
     - 193.0
     - 262.8
     - 131.3
     - 185.4
     - 65.9
     - 50.8
     - 9
     - 14.39
     - fails A margin at tt, B margin at tt, A margin at ss
   * - W8
     - 201.8 (A fall)
     - 265.7 (B rise)
     - 0.9256
     - 192.8
     - 243.6
     - 124.9
     - 152.8
     - 74.2
     - 57.5
     - 10
     - 15.98
     - fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, A V_TL < V_TH at ss, A margin at tt, B margin at tt, A margin at ss, B margin at ss
   * - W9
     - 237.8 (A fall)
     - 293.1 (B rise)
     - 1.0910
     - 232.8
     - 283.2
     - 170.3
     - 201.3
     - 70.1
     - 53.0
     - 8
     - 12.79
     - holds
   * - W10
     - 228.0 (A fall)
     - 296.7 (B rise)
     - 1.0461
     - 223.8
     - 276.4
     - 165.4
     - 198.4
     - 70.0
     - 53.4
     - 8
     - 12.79
     - holds
   * - W11
     - 228.1 (A fall)
     - 302.2 (B rise)
     - 1.0464
     - 224.0
     - 276.5
     - 166.0
     - 200.4
     - 71.6
     - 54.7
     - 8
     - 12.79
     - holds
   * - W12
     - 233.2 (B rise)
     - 315.4 (B rise)
     - 1.0699
     - 222.1
     - 274.2
     - 163.7
     - 205.2
     - 69.6
     - 53.1
     - 8
     - 12.79
     - holds
   * - W13
     - 233.2 (B rise)
     - 313.5 (B rise)
     - 1.0698
     - 204.1
     - 277.9
     - 145.0
     - 202.9
     - 73.8
     - 56.9
     - 10
     - 15.98
     - fails A margin at tt, A margin at ss
   * - F1
     - 187.8 (A fall)
     - 233.8 (B rise)
     - 0.8616
     - 184.8
     - 220.3
     - 136.3
     - 159.2
     - 78.9
     - 58.4
     - 9
     - 14.39
     - holds
   * - F2
     - 169.9 (B rise)
     - 234.2 (B rise)
     - 0.7793
     - 166.6
     - 219.3
     - 123.6
     - 161.7
     - 73.9
     - 56.2
     - 9
     - 14.39
     - holds

W3 has no schematic delay at tt: ngspice: Error: measure delay_a1s0_2_2
trig(TARG) : out of interval; see build/size_celem2/W3/schematic/tt/run.log

W3 has no bench delay at tt: W3 at tt, see
build/size_celem2/W3/bench/tt/run.log: Error: measure a_fall_s trig(TARG) : out
of interval

W3 has no extracted arcs at tt: ngspice: Error: measure delay_a1s0_2_2
trig(TARG) : out of interval; see build/size_celem2/W3/arcs/tt/run.log

5. Conventional structure
-------------------------

The size sets tried follow, each device role as W / L in um. The devices of
each role are named in section 6.

.. list-table::
   :header-rows: 1

   * - set
     - P stack
     - N stack
     - P keeper, Q
     - P keeper, A and B
     - N keeper, Q
     - N keeper, A and B
     - output P
     - output N
     - note
   * - C1
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 0.42 / 0.15
     - 0.42 / 0.15
     - 0.42 / 0.15
     - 0.42 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - minimum keeper (finding R2)
   * - C2
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.85 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - plan, keeper 1.335 / 0.85 um
   * - C3
     - 0.55 / 0.15
     - 0.65 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.85 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C2 with a weaker P stack
   * - C4
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.85 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C7 with the input-gated N keeper at 0.85 um
   * - C5
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C2 with the input-gated N keeper in two fingers
   * - C6
     - 0.55 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C5 with a weaker P stack and a whole N finger
   * - C7
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C5 with the least P stack and a whole N finger, the earlier sweep's choice
   * - C8
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 1.7 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C7 with the Q-gated N keeper at 1.7 um as well
   * - C9
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.2 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C7 with the input-gated N keeper at 1.2 um
   * - C10
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 1.0 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C7 with the P keepers at 1.0 um
   * - C11
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 1.0 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - 1.2 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C9 with the P keepers at 1.0 um
   * - C12
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 1.335 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.2 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C5 with the input-gated N keeper at 1.2 um
   * - C13
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 1.0 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C5 with the P keepers at 1.0 um
   * - C14
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 0.7 / 0.15
     - 0.7 / 0.15
     - 0.85 / 0.15
     - 1.7 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C13 with the P keepers at 0.7 um

The nominal thresholds of each set follow in volts. Each least margin names its
input.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - A V_TH
     - A V_TL
     - B V_TH
     - B V_TL
     - least V_TH - V_TL
     - least V_IH - V_TH
     - least V_TL - V_IL
   * - C1
     - tt
     - 0.723
     - 0.825
     - 0.731
     - 0.818
     - -0.102 (A)
     - 0.192 (B)
     - 0.160 (B)
   * - C1
     - ss
     - 0.706
     - 0.810
     - 0.710
     - 0.804
     - -0.104 (A)
     - 0.169 (B)
     - 0.139 (B)
   * - C2
     - tt
     - 0.795
     - 0.769
     - 0.811
     - 0.759
     - 0.026 (A)
     - 0.113 (B)
     - 0.101 (B)
   * - C2
     - ss
     - 0.778
     - 0.750
     - 0.788
     - 0.742
     - 0.028 (A)
     - 0.090 (B)
     - 0.077 (B)
   * - C3
     - tt
     - 0.795
     - 0.732
     - 0.811
     - 0.718
     - 0.064 (A)
     - 0.113 (B)
     - 0.060 (B)
   * - C3
     - ss
     - 0.778
     - 0.712
     - 0.788
     - 0.701
     - 0.066 (A)
     - 0.091 (B)
     - 0.036 (B)
   * - C4
     - tt
     - 0.775
     - 0.715
     - 0.788
     - 0.699
     - 0.060 (A)
     - 0.135 (B)
     - 0.042 (B)
   * - C4
     - ss
     - 0.757
     - 0.693
     - 0.765
     - 0.681
     - 0.065 (A)
     - 0.113 (B)
     - 0.016 (B)
   * - C5
     - tt
     - 0.795
     - 0.713
     - 0.811
     - 0.702
     - 0.082 (A)
     - 0.113 (B)
     - 0.045 (B)
   * - C5
     - ss
     - 0.778
     - 0.695
     - 0.788
     - 0.685
     - 0.084 (A)
     - 0.091 (B)
     - 0.020 (B)
   * - C6
     - tt
     - 0.775
     - 0.680
     - 0.788
     - 0.667
     - 0.094 (A)
     - 0.135 (B)
     - 0.009 (B)
   * - C6
     - ss
     - 0.757
     - 0.659
     - 0.765
     - 0.646
     - 0.099 (A)
     - 0.113 (B)
     - -0.019 (B)
   * - C7
     - tt
     - 0.775
     - 0.666
     - 0.788
     - 0.651
     - 0.109 (A)
     - 0.135 (B)
     - -0.007 (B)
   * - C7
     - ss
     - 0.757
     - 0.641
     - 0.766
     - 0.627
     - 0.116 (A)
     - 0.113 (B)
     - -0.038 (B)
   * - C8
     - tt
     - 0.775
     - 0.664
     - 0.788
     - 0.649
     - 0.111 (A)
     - 0.135 (B)
     - -0.009 (B)
   * - C8
     - ss
     - 0.757
     - 0.639
     - 0.766
     - 0.626
     - 0.118 (A)
     - 0.113 (B)
     - -0.039 (B)
   * - C9
     - tt
     - 0.775
     - 0.690
     - 0.788
     - 0.675
     - 0.084 (A)
     - 0.135 (B)
     - 0.017 (B)
   * - C9
     - ss
     - 0.757
     - 0.668
     - 0.766
     - 0.655
     - 0.090 (A)
     - 0.113 (B)
     - -0.011 (B)
   * - C10
     - tt
     - 0.758
     - 0.666
     - 0.770
     - 0.651
     - 0.092 (A)
     - 0.154 (B)
     - -0.007 (B)
   * - C10
     - ss
     - 0.744
     - 0.641
     - 0.751
     - 0.627
     - 0.103 (A)
     - 0.128 (B)
     - -0.038 (B)
   * - C11
     - tt
     - 0.757
     - 0.690
     - 0.769
     - 0.675
     - 0.067 (A)
     - 0.154 (B)
     - 0.018 (B)
   * - C11
     - ss
     - 0.744
     - 0.668
     - 0.751
     - 0.655
     - 0.076 (A)
     - 0.128 (B)
     - -0.011 (B)
   * - C12
     - tt
     - 0.795
     - 0.741
     - 0.811
     - 0.731
     - 0.055 (A)
     - 0.112 (B)
     - 0.073 (B)
   * - C12
     - ss
     - 0.778
     - 0.723
     - 0.788
     - 0.714
     - 0.055 (A)
     - 0.091 (B)
     - 0.049 (B)
   * - C13
     - tt
     - 0.778
     - 0.713
     - 0.792
     - 0.703
     - 0.065 (A)
     - 0.132 (B)
     - 0.045 (B)
   * - C13
     - ss
     - 0.764
     - 0.695
     - 0.773
     - 0.685
     - 0.070 (A)
     - 0.105 (B)
     - 0.020 (B)
   * - C14
     - tt
     - 0.757
     - 0.713
     - 0.769
     - 0.702
     - 0.044 (A)
     - 0.154 (B)
     - 0.045 (B)
   * - C14
     - ss
     - 0.744
     - 0.695
     - 0.751
     - 0.685
     - 0.049 (A)
     - 0.128 (B)
     - 0.020 (B)

The margin V_TH - V_TL of each input under mismatch follows, with the nominal
figure, the mean and standard deviation s of the 30 samples, the limit that the
nominal figure must reach, and the least sample with its seed.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - input
     - nominal mV
     - mean mV
     - s mV
     - limit mV
     - worst sample mV
     - verdict
   * - C1
     - tt
     - A
     - -101.6
     - -98.1
     - 20.2
     - 77.4
     - -139.7 (seed 23)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30: V_TL >= V_TH; nominal -0.1016 V is under 3 x 1.28 x 0.0202 V = 0.0774 V
   * - C1
     - tt
     - B
     - -86.1
     - -91.2
     - 24.1
     - 92.4
     - -133.2 (seed 28)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30: V_TL >= V_TH; nominal -0.0861 V is under 3 x 1.28 x 0.0241 V = 0.0924 V
   * - C1
     - ss
     - A
     - -103.7
     - -100.5
     - 20.4
     - 78.1
     - -143.8 (seed 23)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30: V_TL >= V_TH; nominal -0.1037 V is under 3 x 1.28 x 0.0204 V = 0.0781 V
   * - C1
     - ss
     - B
     - -94.2
     - -99.5
     - 24.0
     - 92.3
     - -141.1 (seed 28)
     - fails: seeds 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30: V_TL >= V_TH; nominal -0.0942 V is under 3 x 1.28 x 0.0240 V = 0.0923 V
   * - C2
     - tt
     - A
     - 26.5
     - 29.9
     - 16.5
     - 63.2
     - -4.2 (seed 23)
     - fails: seeds 18 23 25: V_TL >= V_TH; nominal 0.0265 V is under 3 x 1.28 x 0.0165 V = 0.0632 V
   * - C2
     - tt
     - B
     - 51.7
     - 47.7
     - 19.3
     - 74.2
     - 14.4 (seed 28)
     - fails: nominal 0.0517 V is under 3 x 1.28 x 0.0193 V = 0.0742 V
   * - C2
     - ss
     - A
     - 27.9
     - 30.9
     - 16.3
     - 62.6
     - -2.6 (seed 23)
     - fails: seeds 18 23 25: V_TL >= V_TH; nominal 0.0279 V is under 3 x 1.28 x 0.0163 V = 0.0626 V
   * - C2
     - ss
     - B
     - 45.9
     - 41.8
     - 18.9
     - 72.7
     - 9.6 (seed 28)
     - fails: nominal 0.0459 V is under 3 x 1.28 x 0.0189 V = 0.0727 V
   * - C3
     - tt
     - A
     - 63.7
     - 66.8
     - 17.1
     - 65.6
     - 31.2 (seed 18)
     - fails: nominal 0.0637 V is under 3 x 1.28 x 0.0171 V = 0.0656 V
   * - C3
     - tt
     - B
     - 92.9
     - 88.9
     - 20.1
     - 77.0
     - 53.6 (seed 28)
     - holds
   * - C3
     - ss
     - A
     - 66.2
     - 69.4
     - 16.9
     - 64.8
     - 35.2 (seed 18)
     - holds
   * - C3
     - ss
     - B
     - 86.6
     - 83.0
     - 19.7
     - 75.6
     - 49.1 (seed 28)
     - holds
   * - C4
     - tt
     - A
     - 59.8
     - 63.2
     - 16.6
     - 63.8
     - 27.7 (seed 18)
     - fails: nominal 0.0598 V is under 3 x 1.28 x 0.0166 V = 0.0638 V
   * - C4
     - tt
     - B
     - 88.6
     - 84.9
     - 19.8
     - 76.0
     - 49.2 (seed 28)
     - holds
   * - C4
     - ss
     - A
     - 64.5
     - 67.9
     - 16.4
     - 63.0
     - 34.5 (seed 18)
     - holds
   * - C4
     - ss
     - B
     - 84.7
     - 81.7
     - 19.4
     - 74.3
     - 47.3 (seed 28)
     - holds
   * - C5
     - tt
     - A
     - 82.4
     - 85.3
     - 14.9
     - 57.0
     - 53.9 (seed 23)
     - holds
   * - C5
     - tt
     - B
     - 108.2
     - 104.5
     - 16.7
     - 64.0
     - 75.7 (seed 4)
     - holds
   * - C5
     - ss
     - A
     - 83.5
     - 86.4
     - 14.7
     - 56.5
     - 56.1 (seed 23)
     - holds
   * - C5
     - ss
     - B
     - 103.3
     - 99.6
     - 16.4
     - 62.9
     - 70.8 (seed 4)
     - holds
   * - C6
     - tt
     - A
     - 94.3
     - 97.2
     - 14.4
     - 55.3
     - 67.6 (seed 23)
     - holds
   * - C6
     - tt
     - B
     - 121.3
     - 117.9
     - 16.4
     - 63.1
     - 90.6 (seed 4)
     - holds
   * - C6
     - ss
     - A
     - 98.5
     - 101.5
     - 14.1
     - 54.2
     - 73.2 (seed 23)
     - holds
   * - C6
     - ss
     - B
     - 119.2
     - 116.1
     - 16.1
     - 61.8
     - 88.8 (seed 4)
     - holds
   * - C7
     - tt
     - A
     - 109.1
     - 112.1
     - 14.5
     - 55.7
     - 83.0 (seed 23)
     - holds
   * - C7
     - tt
     - B
     - 137.3
     - 134.0
     - 16.5
     - 63.5
     - 106.5 (seed 4)
     - holds
   * - C7
     - ss
     - A
     - 116.4
     - 119.5
     - 14.4
     - 55.1
     - 91.9 (seed 23)
     - holds
   * - C7
     - ss
     - B
     - 138.4
     - 135.3
     - 16.4
     - 62.8
     - 107.2 (seed 4)
     - holds
   * - C8
     - tt
     - A
     - 110.5
     - 113.5
     - 14.5
     - 55.8
     - 84.2 (seed 23)
     - holds
   * - C8
     - tt
     - B
     - 138.6
     - 135.4
     - 16.5
     - 63.4
     - 107.9 (seed 4)
     - holds
   * - C8
     - ss
     - A
     - 118.0
     - 120.9
     - 14.3
     - 55.1
     - 93.1 (seed 23)
     - holds
   * - C8
     - ss
     - B
     - 139.8
     - 136.6
     - 16.4
     - 62.9
     - 108.6 (seed 4)
     - holds
   * - C9
     - tt
     - A
     - 84.4
     - 87.6
     - 15.5
     - 59.3
     - 55.7 (seed 18)
     - holds
   * - C9
     - tt
     - B
     - 113.0
     - 109.4
     - 18.0
     - 69.0
     - 78.2 (seed 28)
     - holds
   * - C9
     - ss
     - A
     - 89.5
     - 92.9
     - 15.3
     - 58.6
     - 63.0 (seed 18)
     - holds
   * - C9
     - ss
     - B
     - 111.0
     - 107.6
     - 17.8
     - 68.2
     - 77.3 (seed 28)
     - holds
   * - C10
     - tt
     - A
     - 92.0
     - 95.1
     - 14.9
     - 57.1
     - 64.6 (seed 25)
     - holds
   * - C10
     - tt
     - B
     - 118.8
     - 115.3
     - 16.9
     - 65.0
     - 86.4 (seed 4)
     - holds
   * - C10
     - ss
     - A
     - 102.7
     - 106.0
     - 14.7
     - 56.5
     - 77.5 (seed 23)
     - holds
   * - C10
     - ss
     - B
     - 123.5
     - 120.4
     - 16.8
     - 64.4
     - 91.3 (seed 4)
     - holds
   * - C11
     - tt
     - A
     - 67.2
     - 70.6
     - 15.8
     - 60.8
     - 38.4 (seed 18)
     - holds
   * - C11
     - tt
     - B
     - 93.8
     - 90.8
     - 18.4
     - 70.5
     - 59.7 (seed 28)
     - holds
   * - C11
     - ss
     - A
     - 76.0
     - 79.2
     - 15.6
     - 59.9
     - 48.9 (seed 18)
     - holds
   * - C11
     - ss
     - B
     - 96.1
     - 92.7
     - 18.1
     - 69.4
     - 62.5 (seed 28)
     - holds
   * - C12
     - tt
     - A
     - 54.7
     - 57.7
     - 15.6
     - 60.0
     - 24.8 (seed 23)
     - fails: nominal 0.0547 V is under 3 x 1.28 x 0.0156 V = 0.0600 V
   * - C12
     - tt
     - B
     - 80.4
     - 76.3
     - 17.9
     - 68.8
     - 46.6 (seed 28)
     - holds
   * - C12
     - ss
     - A
     - 55.0
     - 57.9
     - 15.4
     - 59.2
     - 25.9 (seed 23)
     - fails: nominal 0.0550 V is under 3 x 1.28 x 0.0154 V = 0.0592 V
   * - C12
     - ss
     - B
     - 73.7
     - 70.0
     - 17.5
     - 67.3
     - 41.0 (seed 4)
     - holds
   * - C13
     - tt
     - A
     - 64.7
     - 67.8
     - 15.4
     - 59.2
     - 36.0 (seed 23)
     - holds
   * - C13
     - tt
     - B
     - 89.3
     - 85.3
     - 17.2
     - 66.1
     - 55.1 (seed 4)
     - holds
   * - C13
     - ss
     - A
     - 69.7
     - 72.8
     - 15.2
     - 58.5
     - 41.3 (seed 23)
     - holds
   * - C13
     - ss
     - B
     - 88.6
     - 84.7
     - 16.9
     - 64.8
     - 54.4 (seed 4)
     - holds
   * - C14
     - tt
     - A
     - 43.8
     - 47.0
     - 16.0
     - 61.6
     - 13.7 (seed 23)
     - fails: nominal 0.0438 V is under 3 x 1.28 x 0.0160 V = 0.0616 V
   * - C14
     - tt
     - B
     - 66.5
     - 62.1
     - 17.9
     - 68.5
     - 30.1 (seed 4)
     - fails: nominal 0.0665 V is under 3 x 1.28 x 0.0179 V = 0.0685 V
   * - C14
     - ss
     - A
     - 48.8
     - 51.9
     - 15.9
     - 60.9
     - 18.5 (seed 23)
     - fails: nominal 0.0488 V is under 3 x 1.28 x 0.0159 V = 0.0609 V
   * - C14
     - ss
     - B
     - 65.9
     - 61.7
     - 17.5
     - 67.1
     - 29.7 (seed 4)
     - fails: nominal 0.0659 V is under 3 x 1.28 x 0.0175 V = 0.0671 V

The figures of section 2 and the size of each set follow, with the set's
verdict under section 3. Each bench delay names its worst edge, and the ratio
is that of section 6.

.. list-table::
   :header-rows: 1

   * - set
     - bench tt ps
     - bench ss ps
     - ratio
     - delay tt ps
     - delay ss ps
     - schematic delay tt ps
     - schematic delay ss ps
     - energy tt fJ
     - energy ss fJ
     - sites
     - area um2
     - verdict
   * - C1
     - -
     - -
     - -
     - -
     - -
     - 132.7
     - 173.7
     - -
     - -
     - not drawn
     - -
     - fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, A V_TL < V_TH at ss, B V_TL < V_TH at ss, A margin at tt, B margin at tt, A margin at ss, B margin at ss
   * - C2
     - 232.8 (A fall)
     - 317.0 (A fall)
     - 1.0678
     - 223.0
     - 300.8
     - 157.0
     - 207.8
     - 50.6
     - 41.3
     - 10
     - 15.98
     - fails A margin at tt, B margin at tt, A margin at ss, B margin at ss
   * - C3
     - 334.1 (B fall)
     - 480.1 (B fall)
     - 1.5587
     - 321.3
     - 458.6
     - 218.4
     - 301.6
     - 49.2
     - 40.0
     - 10
     - 15.98
     - fails A margin at tt
   * - C4
     - 409.8 (B fall)
     - 609.4 (B fall)
     - 1.9785
     - 394.6
     - 584.0
     - 266.0
     - 381.3
     - 49.5
     - 40.1
     - 10
     - 15.98
     - fails A margin at tt
   * - C5
     - 248.2 (A fall)
     - 339.3 (A fall)
     - 1.1383
     - 238.0
     - 322.5
     - 167.6
     - 222.4
     - 52.5
     - 42.9
     - 11
     - 17.58
     - holds
   * - C6
     - 367.5 (A fall)
     - 530.4 (A fall)
     - 1.7221
     - 353.0
     - 507.1
     - 240.5
     - 334.1
     - 51.6
     - 42.0
     - 11
     - 17.58
     - holds
   * - C7
     - 444.0 (B fall)
     - 661.5 (B fall)
     - 2.1477
     - 428.4
     - 635.4
     - 288.5
     - 414.7
     - 51.4
     - 41.7
     - 11
     - 17.58
     - holds
   * - C8
     - -
     - -
     - -
     - -
     - -
     - 346.2
     - 500.2
     - -
     - -
     - not drawn
     - -
     - holds
   * - C9
     - 421.2 (B fall)
     - 627.3 (B fall)
     - 2.0367
     - 406.0
     - 601.6
     - 275.0
     - 394.7
     - 50.2
     - 40.7
     - 10
     - 15.98
     - holds
   * - C10
     - -
     - -
     - -
     - -
     - -
     - 284.7
     - 408.6
     - -
     - -
     - not drawn
     - -
     - holds
   * - C11
     - 404.4 (B fall)
     - 599.3 (B fall)
     - 1.9458
     - 388.3
     - 572.8
     - 271.2
     - 388.5
     - 45.5
     - 36.9
     - 10
     - 15.98
     - holds
   * - C12
     - 238.5 (A fall)
     - 325.4 (A fall)
     - 1.0940
     - 228.6
     - 309.0
     - 161.4
     - 213.9
     - 51.3
     - 41.9
     - 10
     - 15.98
     - fails A margin at tt, A margin at ss
   * - C13
     - 240.3 (A fall)
     - 327.3 (A fall)
     - 1.1024
     - 229.5
     - 309.8
     - 165.5
     - 219.3
     - 48.6
     - 39.7
     - 10
     - 15.98
     - holds
   * - C14
     - 241.4 (A fall)
     - 328.4 (A fall)
     - 1.1073
     - 231.1
     - 311.6
     - 163.6
     - 216.4
     - 45.6
     - 37.2
     - 10
     - 15.98
     - fails A margin at tt, B margin at tt, A margin at ss, B margin at ss

C1 is not drawn: build/size_celem2/C1/C1.sp:19: XN5 is named more often than it
has fingers

C8 is not drawn: build/size_celem2/C8/C8.sp:19: the *.hint order lines leave
out XN4.1

C10 is not drawn: not laid out by the sweep, since its synthesis ran past 50
minutes of CPU time at f7cbc9e, where each routing attempt with the port nets
first filled the notches of B with thousands of fillers

6. Chosen sizes
---------------

Each structure takes the set that holds whose delay after extraction on
benches/celem2_targets.sp stands least against the binding delay rows. At each
corner the set's bench delay is divided by the limit of the row of that corner,
and the larger of the two quotients ranks the set, max(delay tt / 218 ps, delay
ss / 308 ps). The limits are those of the binding rows on
celem2_targets.celem2_1_delay_ps in signoff/shareddiff.toml. Where two sets
have the same ratio, the one that comes first in the tables above is taken.

The rule ranks the sets by the rows that bind the cell, on the netlist that the
sign-off simulates, because the project's aim is the highest speed after
extraction and section 7.1 of the architecture compares the structures after
extraction. The larger quotient decides, because the cell must meet both rows,
and time to spare at one corner does not make up for an excess at the other.
The limits differ by corner (218 ps / 308 ps), so the quotient weighs each
corner against its own row.

A weak-feedback set must also keep the cell within the area goal of celem2_1 in
signoff/shareddiff.toml, 12.8 um2 or 8 sites. Every conventional set that was
drawn takes 10 sites or more, over the goal already, so the conventional sets
compete regardless of area. A set that the synthesiser does not draw, that is
not extracted, or whose bench or extracted arcs give no figure, is not taken.

The chosen sets follow.

.. list-table::
   :header-rows: 1

   * - structure
     - set
     - bench tt ps
     - bench ss ps
     - ratio
     - energy tt fJ
     - energy ss fJ
     - sites
   * - weak-feedback
     - W10
     - 228.0 (A fall)
     - 296.7 (B rise)
     - 1.0461
     - 70.0
     - 53.4
     - 8
   * - conventional
     - C13
     - 240.3 (A fall)
     - 327.3 (A fall)
     - 1.1024
     - 48.6
     - 39.7
     - 10

W10 misses the tt row of 218 ps by 10.0 ps and meets the ss row of 308 ps with
11.3 ps to spare. C13 misses the tt row of 218 ps by 22.3 ps and misses the ss
row of 308 ps by 19.3 ps.

The earlier rule, the least schematic delay at the middle grid point, would
take the weak-feedback set W12, at 163.7 ps against 165.4 ps for W10 at tt.
After extraction W12 takes 233.2 ps at tt and 315.4 ps at ss on the bench,
against 228.0 ps and 296.7 ps for W10. W12 misses the tt row of 218 ps by 15.2
ps and misses the ss row of 308 ps by 7.4 ps.

The earlier rule, the least schematic delay at the middle grid point, takes the
same conventional set C13.

Without the area goal the weak-feedback structure would take F2 in 9 sites, at
169.9 ps at tt and 234.2 ps at ss on the bench, ratio 0.7793, and 73.9 fJ a
cycle against 70.0 fJ at tt. F2 meets the tt row of 218 ps with 48.1 ps to
spare and meets the ss row of 308 ps with 73.8 ps to spare. That is what the
area goal costs after extraction.

The chosen sizes are those of the committed netlists, as the tables below give.

The weak-feedback cell, cells/celem2_1.sp, set W10:

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W um
     - L um
   * - XP1, XP2
     - P stack
     - 1.335
     - 0.15
   * - XN1, XN2
     - N stack
     - 0.85
     - 0.15
   * - XP4
     - P keeper
     - 0.42
     - 0.73
   * - XN4
     - N keeper
     - 0.42
     - 1.0
   * - XP3
     - output P
     - 0.9
     - 0.15
   * - XN3
     - output N
     - 1.7
     - 0.15

The conventional cell, cells/study/celem2_conventional.sp, set C13:

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W um
     - L um
   * - XP1, XP2
     - P stack
     - 1.0
     - 0.15
   * - XN1, XN2
     - N stack
     - 0.65
     - 0.15
   * - XP4
     - P keeper, Q
     - 1.0
     - 0.15
   * - XP5, XP6
     - P keeper, A and B
     - 1.0
     - 0.15
   * - XN4
     - N keeper, Q
     - 0.85
     - 0.15
   * - XN5, XN6
     - N keeper, A and B
     - 1.7
     - 0.15
   * - XP3
     - output P
     - 1.0
     - 0.15
   * - XN3
     - output N
     - 0.85
     - 0.15

7. Time step
------------

Set W10 was run at tt with other largest steps. The table gives each step's
thresholds in volts and their largest distance from the 0.3 ns run in
millivolts.

.. list-table::
   :header-rows: 1

   * - step
     - A V_TH
     - A V_TL
     - B V_TH
     - B V_TL
     - largest distance mV
   * - 20 ns
     - 0.7301
     - 0.6266
     - 0.7430
     - 0.5551
     - 0.79
   * - 10 ns
     - 0.7301
     - 0.6260
     - 0.7425
     - 0.5553
     - 0.38
   * - 1 ns
     - 0.7303
     - 0.6259
     - 0.7429
     - 0.5552
     - 0.02
   * - 0.3 ns
     - 0.7303
     - 0.6259
     - 0.7429
     - 0.5552
     - 0.00

8. Keeper fault
---------------

The keeper fault of issue 5 sets every keeper device of the chosen cell to the
W and L of the stack device of its polarity, nominally. The sizes follow, then
the thresholds.

The weak-feedback cell:

.. list-table::
   :header-rows: 1

   * - set
     - P stack
     - N stack
     - P keeper
     - N keeper
     - output P
     - output N
     - note
   * - W10K
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W10 with the keeper at the stack's W and L

The conventional cell:

.. list-table::
   :header-rows: 1

   * - set
     - P stack
     - N stack
     - P keeper, Q
     - P keeper, A and B
     - N keeper, Q
     - N keeper, A and B
     - output P
     - output N
     - note
   * - C13K
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 1.0 / 0.15
     - 1.0 / 0.15
     - 0.65 / 0.15
     - 0.65 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C13 with the keeper at the stack's W and L

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - A V_TH
     - A V_TL
     - B V_TH
     - B V_TL
     - least V_TH - V_TL
     - least V_IH - V_TH
     - least V_TL - V_IL
   * - W10K
     - tt
     - 0.324
     - 1.800
     - 1.800
     - 1.800
     - -1.476 (A)
     - -0.877 (B)
     - 1.142 (A)
   * - W10K
     - ss
     - 0.031
     - 1.600
     - 1.600
     - 1.600
     - -1.569 (A)
     - -0.721 (B)
     - 0.935 (A)
   * - C13K
     - tt
     - 0.778
     - 0.788
     - 0.792
     - 0.779
     - -0.011 (A)
     - 0.132 (B)
     - 0.122 (B)
   * - C13K
     - ss
     - 0.765
     - 0.771
     - 0.773
     - 0.764
     - -0.007 (A)
     - 0.105 (B)
     - 0.099 (B)

The V_TL < V_TH row of each input under the fault follows, with its figure
V_TH - V_TL in volts. A figure of 0 means that Q switched on neither ramp of
that input.

.. list-table::
   :header-rows: 1

   * - set
     - corner
     - input
     - V_TH - V_TL
     - row
   * - W10K
     - tt
     - A
     - -1.476
     - fails
   * - W10K
     - tt
     - B
     - 0.000
     - fails
   * - W10K
     - ss
     - A
     - -1.569
     - fails
   * - W10K
     - ss
     - B
     - 0.000
     - fails
   * - C13K
     - tt
     - A
     - -0.011
     - fails
   * - C13K
     - tt
     - B
     - 0.012
     - holds
   * - C13K
     - ss
     - A
     - -0.007
     - fails
   * - C13K
     - ss
     - B
     - 0.010
     - holds
