.. ==============================================================================
.. template.rst   the hs333 cell template
.. ==============================================================================

The hs333 cell template
=======================

1. Row
------

Every cell stands on a row 3.33 um high, made of sites 0.48 um wide. The site
is SITE hs333 in lef/site.lef, CLASS CORE and SYMMETRY Y. Cells abut on all
four sides, in both orientations of the site, so every layer keeps half of its
spacing rule from the vertical cell edges, and the wells and implants of two
rows that share a rail merge.

The values of the template are constants in rules/hs333.py. Each rests on the
rules named beside it, whose values the rule probes of tests/rules check
against Magic and the kit's KLayout deck (section 8).

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - item
     - value
     - rests on
   * - cell height
     - 3.33 um
     - nine li1 tracks of 0.37 um
   * - site width, column pitch
     - 0.48 um
     - a contact between two short gates: poly 0.15, licon.11 twice, licon 0.17
   * - gate columns
     - x = 0.48 um k, k from 1
     - a short gate on a site edge keeps its end contact, licon.5a and half of difftap.3 inside the cell
   * - rails
     - met1 0.48 um wide, centred on the cell edge
     - li1 0.17 um under it, joined by mcon every 0.48 um
   * - nwell lower edge
     - 1.50 um
     - difftap.8 and difftap.9 around the largest fingers
   * - nwell overhang
     - 0.19 um on every side
     - difftap.10 for tap_1 alone, nwell.1 for a one-site cell
   * - implant edge
     - on the nwell edge
     - nsdm below it, psdm above it, both 0.19 um past the rails
   * - lvtn
     - from 0.19 um below the cell to 1.42 um
     - lvtn.4b around the N gates, lvtn.3a to the P gates
   * - N diffusion bottom
     - 0.275 um
     - li.3 from the drain strap to the VGND li1 rail, li.5 and licon.5c
   * - P diffusion top
     - 3.055 um
     - the same, mirrored about the cell's middle
   * - largest N finger
     - 0.85 um
     - leaves a gate contact height with the largest P finger
   * - largest P finger
     - 1.335 um
     - leaves a gate contact height with the largest N finger

2. Devices and fingers
----------------------

Logic devices are sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8_lvt.
Each is drawn at the L of its netlist line, from 0.15 um to 1.0 um, and the
reader refuses any other L with its file and line. The reader takes the model
bins from the kit's continuous models and refuses a finger that no bin holds,
so the narrowest finger is 0.42 um. Magic's full rules also raise diff/tap.2
under 0.42 um inside areaid.standardc, which a side run of the rule probes
showed. A device wider than the largest finger of its kind is folded into the
fewest fingers that fit, each at most one grid step wider than the others.

N fingers stand on the N diffusion bottom and P fingers hang from the P
diffusion top, so a narrower finger leaves more of the gap free. Poly extends
0.13 um past the diffusion on both sides (poly.8).

3. Columns and contacts
-----------------------

Gate columns lie on the site edges, x = 0.48 um k, and the contact columns
between two short gates lie on the site centres, which are the li1 x tracks.
A cell of n short gate columns is n + 1 sites wide. A run of diffusion ends in
a contact 0.215 um from its gate, the least distance that licon.11 allows,
which leaves the diffusion 0.14 um from the side edge, just over half of
difftap.3. A diffusion break and a split column each cost one site more, and
so does a spare site where the least width does not route (section 4). A
shared junction that joins only two fingers of a series stack gets no contact.

The order of the columns is the cheapest that the order search finds. Among
rows of the same cost it takes the one with the fewest tangles, trying the
stages in every order and each way round while that makes at most 4,096 rows.
A tangle is a pair of gate nets whose column spans overlap without one holding
the other, or a port net joining the N and P diffusions whose contacts all lie
inside the span of a port's gate pads. No li1 wire passes between two pads
(section 4), so each tangle asks for a horizontal run past a pad that another
row would not need. xor2 and xnor2 of the case suite take the inverter of B
first for this reason.

A net that joins the N and P rows cuts the li1 of the gap in two, and a port
net takes no met1. Where the cheapest row makes one port net cross another,
or leaves two internal nets that must cross port nets in met1 crossing each
other as well, the synthesiser weighs other rows. Each stage offers its
cheapest row for every pair of end outlines, with port nets at the row ends
named, and the stages are tried in every order, up to 20,000 rows, with fewer
rows of each stage where that would be more. Up to two rows without port
crossings and with fewer such met1 crossings go to the router, the fewest met1
crossings first and then the cheapest, and the synthesis report says which of
them drew the cell. The second is routed at its least width only, in both net
orders, so that a cell that routes in neither is refused in little more time
than one row takes. tgate, mux2i_tg, dlatch_ci and dlatch_ci_rn of
tests/cases/nondual draw this way.

Each column stands at the least distance that the rules allow from the one
before it, rounded up to the next site edge for a short gate and to the next
site edge or centre for a long one. The distances follow from the rules, as
the table below gives for a gate of length L.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - neighbour
     - least distance
     - what a long gate costs
   * - next gate across a shared contact
     - L/2 + 0.355 um, plus half the other gate
     - one site up to L = 0.73 um between two short gates, two above
   * - side edge, through an end contact
     - L/2 + 0.40 um
     - one site up to L = 0.64 um, two above
   * - next run on the same side, across a break
     - both halves, both end contacts and difftap.3
     - one site for a break between short gates

Where two fingers of unequal width share a contact, the wider one stops
0.075 um (poly.4) short of the narrower one's gate, which runs on past it
into the gap, and the contact stack keeps to the common height. The wider
diffusion must still reach 0.25 um (poly.7) past its own gate, so the two gate
edges stand at least 0.325 um apart. Between two short gates they stand 0.33
um apart anyway. A long gate beside a finger of another width moves on to the
next site edge or centre, as celem2_1's keeper does.

Diffusion contacts stack from the rail side inwards, 0.34 um apart. The stack
stops before a contact would come within 0.09 um of npc (licon.13), or its li1
strap within 0.17 um of another net's gate pad (li.3).

4. Gate contacts
----------------

Gate contacts lie in the gap between the N and P diffusions. For each contact
the router picks a height and a sideways offset from its gate, and joins an
offset pad to its gate with a poly stub 0.15 um tall. A legal contact keeps
0.19 um from N diffusion (licon.14), 0.235 um from P diffusion (licon.9 with
psdm.5a) and, for its poly, 0.075 um from any diffusion (poly.4) and 0.21 um
from the other gates (poly.2). Its npc, poly and li1 keep half of npc.2,
poly.2 and li.3 from the side edges, so that any neighbour can stand beside
it in either orientation. A pad with no legal contact refuses the cell and
names the rule that the most positions break, the first one met where two
break it equally often.

The offsets tried are the gate itself, the two ends of the room beside it,
and each position whose li1 pad covers an li1 x track. The x tracks run on the
contact columns and the pads stand on the gate columns, so a pin's contact
also carries the li1 that gives it two track points. A pad on an x track
stretches over a second y track. Otherwise an li1 bar on a y track runs to
both neighbouring contact columns, or to one of them and on along it to the
next y track. Other nets' diffusion stacks give way to these shapes as they do
to pads.

Neighbouring columns of one gate net are served by one contact. A poly bar
0.15 um tall joins their gate lines at the contact's height, so that li1
crosses it freely and a folded device needs one pin.

A contact moves at most 0.06 um towards a neighbouring gate before its poly
breaks poly.2, so no li1 wire crosses the gap between two pads. A net that
joins the N and P sides in li1 crosses at a cell end, and any other
horizontal run needs a channel beside the band of pads. The search therefore
runs in modes, as the table below gives, each with its share of the attempts.
A channel over the diffusion costs the inner licons of the stacks that it
passes, each of which keeps at least one.

.. list-table::
   :header-rows: 1

   * - mode
     - pads
     - channel
     - attempts by its end
   * - 1
     - high in the gap
     - over the N stacks, in the gap
     - 4/8 of 600
   * - 2
     - low in the gap
     - under the P stacks, in the gap
     - 5/8
   * - 3
     - high
     - over the N diffusion, N stacks stopped 0.40 um short
     - 6/8
   * - 4
     - low
     - under the P diffusion, P stacks stopped 0.40 um short
     - 7/8
   * - 5
     - high
     - over both diffusions
     - 8/8

Inside a mode the search takes the nets in order, outputs and storage nodes
first, and tries the contacts of each net's own pads, never every
combination of all pads. Each pad's candidates are ranked without routing:
fewest track points short of a pin's two, then the smallest share of any
diffusion stack given up, then the least room taken from the pads still to
place, then the nearest to the mode's band, then the least offset. They are
routed in that order until one lets every net complete. Where a later pad
finds no place, the search steps back to the pad whose shape stood in the
way, or to the one before where no pad is to blame. It stops after 600
routing attempts, 2,000,000 maze steps (queue steps and spacing checks) or
10,000 candidate contacts, whichever comes first, and names the net that
could not be completed, or the cell and the limit alone where no contact has
failed yet. Each set of contacts is routed once, and the routing that accepts
the last pad's contact is the cell's. The searches that drew the cells of the
case suite and its families needed at most 402 attempts, 1,893,562 steps
(xor2, close to the limit) and 1,966 candidates, in the CI run that
doc/ci_budget.rst records.

Where the search fails at the least width, the cell is placed again with a
spare site. The four boundaries nearest the shape or pad named by the failure
take one spare site each in turn, nearest first, and then the nearest takes
one together with each of the other three. The boundaries are the two cell
ends and the middle between each two neighbouring columns. A spare site
between two columns keeps their diffusion whole and puts the shared contact in
the middle, 0.48 um from each gate. Each pad beside it can then move 0.155 um
away from its gate, as inv_1's does, so that a drain strap crosses the gap on
the pad's other side, and a pin finds room for its track points. Each search
with spare sites has a quarter of the limits above. Where none of these
routes, the same placements are tried again with the port nets routed first,
by name, and the storage and output nodes after them, since a port net cannot
take a met1 strap and an internal net can. ao_complex16 of the case suite
draws this way. The synthesis report gives the number of spare sites,
where they stand, how many placements before them did not route, and the net
order. Its search figures are those of the search that drew the cell.

inv_1 puts its contact at x = 0.325 um, 0.155 um left of its gate, so that the
output strap at x = 0.695 um crosses the gap beside it (design review finding
T1). The contact's li1 reaches the track points (0.24, 1.295) and
(0.24, 1.665), which costs the lowest of the four VPWR source contacts.

A shared column's poly pad stands upright, 0.27 um wide and 0.33 um tall. A
split column's two pads lie flat, 0.33 um wide and 0.27 um tall, and stand
0.48 um apart, so that 0.21 um of poly stays between them (design review
finding R7). Each poly contact has npc 0.10 um around it. Two npc boxes closer
than npc.2 (0.27 um), measured in every direction as the kit's KLayout deck
measures it, are replaced by their bounding box, and the joining repeats until
every two boxes keep npc.2. A joined box can reach a third contact's npc that
neither of its own boxes came near, as a pad raised into the P half beside the
lowered pads of a two-stage gate's next column does. Each box is at least one
contact's npc wide, so no part of the npc is narrower than npc.1. The family
in tests/cases/npc holds such gates.

5. li1 routing and pins
-----------------------

Signal nets route in li1 with a maze router over the li1 tracks and the lines
just clear of each fixed shape. Storage and output nets route first, unless
the search has turned to the port nets first (section 4). A row with a split
column, or with a P and an N finger between the same two signal nets, routes
its port nets first from the start, and their pins reach for their second
track point only once every port net is joined. Gaps under li.3 between two
shapes of one net are filled. Where two shapes meet only at a corner line with
a gap in x alone, the filler is grown by half a wire on every side, so that it
overlaps both. The li1 rails are drawn once,
from LI_RAIL_WIDTH, and the router routes against the same shapes.

A port net is completed in li1 alone, so that its pin stays whole. Where li1
cannot complete it, synthesis fails with the net and the shape in its way, and
writes no GDS (design review finding T3). Where li1 cannot join two parts of an
internal net, a met1 strap joins them, as a normal part of the template. Each
end of a strap is an mcon on the net's own li1 under a met1 pad 0.29 um wide
and 0.23 um tall (m1.5 across, m1.4 along y), so that a pad on a contact
strap of a 0.42 um diffusion keeps m1.2 from the rail. The strap routes on a
met1 grid that keeps m1.2 from the rails and from other straps, and a pad may
stand just inside either end of each li1 shape of the net. Where a part of
the net has no node on which a pad keeps m1.2 from the rails, it first
reaches one in li1. Where one strap cannot reach past another, the net takes
a path that changes between li1 and met1 at mcons, each change weighed as
2 um of wire. Straps are drawn as
obstructions in the LEF, counted in the synthesis report and named in the
datasheet. aoi21 of the case suite joins the two P contacts of its internal
node p1 with one strap, because the VPWR contact between them reaches from
the rail to the diffusion.

Each signal pin covers at least two li1 track points, so that one neighbouring
wire cannot take its only access. Where the routed net covers fewer, the router
adds a stub to the nearest track point that it can reach. The output strap of
a contact column runs over the diffusion height, and inv_1's Y covers seven
track points on x = 0.72 um, as many as the kit's hs inverter offers. Pins are li1 shapes labelled on li1 (67/5) at
their lowest track point. The rails are labelled VPWR and VGND on met1 (68/5),
the nwell VPB on 64/5 and the substrate VNB on 64/59.

Every cell is checked for the least areas li.6 (0.0561 um2) and m1.6
(0.083 um2), read from the rule table. The shapes of each net on li1 and on
met1 are merged, and shapes that meet only at a corner count apart. A merged
shape under the area refuses the cell with the rule, the net and where the
shape stands. A gate pad and a one-licon strap are 0.33 by 0.17 um, exactly
li.6, and a strap's met1 pad is 0.29 um square. Most of them join other li1
of their net: inv_1's smallest li1 shape is A's pad with the li1 to its
second track point, 0.0918 um2. A pad that meets only a strap stands alone at
0.0561 um2, as the pad of a in nand3b does.

6. Tap and fill
---------------

tap_1 holds a ptap tied to VGND under the well edge and an ntap tied to VPWR
above it. Each is 0.17 um wide and fills the room that its implant leaves, the
ptap with one licon and the ntap with two. Its implants are those of the
logic cells at the rails and the reverse around its taps, and each stops 0.38
um short of the well edge, where the neighbours' implants change, so that no
two implants meet corner to corner. fill_1 holds the rails, the well and the
implants of a logic cell.

7. Routing tracks
-----------------

The tracks of the row are set by block/make_tracks.tcl, as the following
table gives.

.. list-table::
   :header-rows: 1

   * - layer
     - x offset and pitch
     - y offset and pitch
   * - li1
     - 0.24, 0.48
     - 0.185, 0.37
   * - met1
     - 0.185, 0.37
     - 0.185, 0.37
   * - met2
     - 0.24, 0.48
     - 0.24, 0.48
   * - met3
     - 0.37, 0.74
     - 0.37, 0.74
   * - met4
     - 0.48, 0.96
     - 0.48, 0.96
   * - met5
     - 1.85, 3.33
     - 1.85, 3.33

8. Rule probes
--------------

tests/rules generates one probe pair for each rule of the table, one at the
value and one a grid step inside it, in one GDS, and runs Magic's full rules
and the kit's KLayout deck over it once each. The results are in
build/rules/report.txt after `make probes`. A probe that a tool does not
raise, or raises under another name, is a listed miss in signoff/pending under
a ``probes:`` key, with its reason.
