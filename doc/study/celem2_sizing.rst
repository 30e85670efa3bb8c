.. ==============================================================================
.. celem2_sizing.rst   slow-slope sizing of both C-element structures
.. ==============================================================================
.. Written by tools/size_celem2.py from cells/celem2_1.sp,
.. cells/study/celem2_conventional.sp, cells/inv_1.sp and benches/slow_slope.sp.

Sizing of the two C-element structures
======================================

1. Run
------

The figures below come from ``taskset -c 2,3,4 .venv/bin/python -m
tools.size_celem2`` at commit 504cd18. The command made 39 ngspice runs of
benches/slow_slope.sp through tools/slow_slope.py on 3 workers, which took 265
s of ngspice CPU time and 104 s of wall time. Every run is at schematic level,
with the kit's libs.tech/combined models and no wiring, so the thresholds after
extraction will differ. No mismatch run and no delay run was made.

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

3. Aim
------

The binding rows are V_TL < V_TH and V_TH < V_IH for each input at tt and ss.
V_IL < V_TL is a stretch row (design review finding R4). The sizing aims at a
margin of 0.10 V on each binding row, because the QDI robustness thesis
(section 6.2) reports standard deviations of several tens of millivolts for the
thresholds of a 45 nm cell and sizes to three of them. A row counts as held
here only above 0, since a cell that switches on neither ramp reads V_TH = V_TL
= VDD and so 0. Each verdict below names the binding rows that fail, or the
least binding margin where it is under the aim.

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
     - W4 with a wider output inverter, for speed
   * - W7
     - 2.67 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.9 / 0.15
     - 0.85 / 0.15
     - W6 with each P stack device in two fingers and the output N in one, for speed
   * - W8
     - 2.67 / 0.15
     - 1.7 / 0.15
     - 0.42 / 0.73
     - 0.42 / 0.73
     - 0.9 / 0.15
     - 0.85 / 0.15
     - W7 with each N stack device in two fingers as well

The thresholds of each set follow in volts. Each least margin names its input.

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

The verdicts of the sets follow.

.. list-table::
   :header-rows: 1

   * - set
     - verdict
   * - W1
     - meets the aim
   * - W2
     - meets the aim
   * - W3
     - fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, B V_TH < V_IH at tt
   * - W4
     - meets the aim
   * - W5
     - meets the aim
   * - W6
     - meets the aim
   * - W7
     - holds, least margin 9.3 mV
   * - W8
     - fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, A V_TL < V_TH at ss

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
     - C2 with the least P stack and a whole N finger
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
     - C5 with the least P stack and a whole N finger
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

The thresholds of each set follow in volts. Each least margin names its input.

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

The verdicts of the sets follow.

.. list-table::
   :header-rows: 1

   * - set
     - verdict
   * - C1
     - fails A V_TL < V_TH at tt, B V_TL < V_TH at tt, A V_TL < V_TH at ss, B V_TL < V_TH at ss
   * - C2
     - holds, least margin 26.5 mV
   * - C3
     - holds, least margin 63.7 mV
   * - C4
     - holds, least margin 59.8 mV
   * - C5
     - holds, least margin 82.4 mV
   * - C6
     - holds, least margin 94.3 mV
   * - C7
     - meets the aim
   * - C8
     - meets the aim

6. Chosen sizes
---------------

The weak-feedback cell takes W6. It is W4, the plan's first row with the N
stack at one whole N finger, with a wider output inverter. The wider N stack
lowers V_TH, which widens the V_IH - V_TH margin at ss. The output inverter, P
0.9 um and N 1.7 um in two fingers, serves the delay rows of
signoff/shareddiff.toml, which these runs do not measure, and moves no
threshold of W4 by more than 36 mV. A faster cell needs a stronger P stack,
which raises V_TL towards V_TH. W7 and W8 fold each P stack device into two
fingers, and neither meets the aim, as the verdicts above give. The
conventional cell takes C7. Its V_TL is set by the P stack against the
input-gated N keeper, and only the least P stack against two N fingers on each
of XN5 and XN6 meets the aim. The synthesiser folds each of XN5 and XN6 into
two fingers of 0.85 um. The Q-gated XN4 barely moves the thresholds, so it
keeps one finger. The chosen sizes are those of the committed netlists, as the
tables below give.

The weak-feedback cell, cells/celem2_1.sp, set W6:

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
     - 0.73
   * - XP3
     - output P
     - 0.9
     - 0.15
   * - XN3
     - output N
     - 1.7
     - 0.15

The conventional cell, cells/study/celem2_conventional.sp, set C7:

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W um
     - L um
   * - XP1, XP2
     - P stack
     - 0.42
     - 0.15
   * - XN1, XN2
     - N stack
     - 0.85
     - 0.15
   * - XP4
     - P keeper, Q
     - 1.335
     - 0.15
   * - XP5, XP6
     - P keeper, A and B
     - 1.335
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

Set W6 was run at tt with other largest steps. The table gives each step's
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
     - 0.5395
     - 0.7430
     - 0.4377
     - 0.44
   * - 10 ns
     - 0.7301
     - 0.5391
     - 0.7427
     - 0.4378
     - 0.23
   * - 1 ns
     - 0.7303
     - 0.5390
     - 0.7429
     - 0.4377
     - 0.03
   * - 0.3 ns
     - 0.7303
     - 0.5390
     - 0.7429
     - 0.4377
     - 0.00

8. Keeper fault
---------------

The keeper fault of issue 5 sets every keeper device of the chosen cell to the
W and L of the stack device of its polarity. The sizes follow, then the
thresholds and the binding rows that then fail.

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
   * - W6K
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 1.335 / 0.15
     - 0.85 / 0.15
     - 0.9 / 0.15
     - 1.7 / 0.15
     - W6 with the keeper at the stack's W and L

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
   * - C7K
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 0.42 / 0.15
     - 0.42 / 0.15
     - 0.85 / 0.15
     - 0.85 / 0.15
     - 1.0 / 0.15
     - 0.85 / 0.15
     - C7 with the keeper at the stack's W and L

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
   * - W6K
     - tt
     - 0.324
     - 1.800
     - 1.800
     - 1.800
     - -1.476 (A)
     - -0.877 (B)
     - 1.142 (A)
   * - W6K
     - ss
     - 0.031
     - 1.600
     - 1.600
     - 1.600
     - -1.569 (A)
     - -0.721 (B)
     - 0.935 (A)
   * - C7K
     - tt
     - 0.706
     - 0.715
     - 0.713
     - 0.699
     - -0.009 (A)
     - 0.210 (B)
     - 0.042 (B)
   * - C7K
     - ss
     - 0.687
     - 0.693
     - 0.690
     - 0.681
     - -0.006 (A)
     - 0.188 (B)
     - 0.015 (B)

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
   * - W6K
     - tt
     - A
     - -1.476
     - fails
   * - W6K
     - tt
     - B
     - 0.000
     - fails
   * - W6K
     - ss
     - A
     - -1.569
     - fails
   * - W6K
     - ss
     - B
     - 0.000
     - fails
   * - C7K
     - tt
     - A
     - -0.009
     - fails
   * - C7K
     - tt
     - B
     - 0.013
     - holds
   * - C7K
     - ss
     - A
     - -0.006
     - fails
   * - C7K
     - ss
     - B
     - 0.010
     - holds
