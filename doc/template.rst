Template
========

Every SICLE cell is drawn on one template, 5.04 um high and a whole number of 0.48 um sites wide. The constants live in ``generator/template.tcl``, the placement of the columns in ``generator/place.tcl``, the Metal1 routing in ``generator/route.tcl`` and the drawing in ``generator/draw.tcl``. The figures below are those of the drawing at the minimum gap of 0.96 um, as built by ``make`` and measured on ``build/gds``.

Frame
-----

=====================  ==============================================================
Item                   Value
=====================  ==============================================================
Height                 5.04 um, twelve Metal1 tracks of 0.42 um (y = 0.42 k)
Site                   SicleSite, 0.48 um by 5.04 um, class core, symmetry Y
Cell symmetry          X Y
Width                  a whole number of sites
VSS rail               Metal1, 0.44 um wide, centred on y = 0, full width
VDD rail               Metal1, 0.44 um wide, centred on y = 5.04, full width
Substrate tie strip    Activ 0.30 um wide centred on y = 0 under pSD, full width
Well tie strip         Activ 0.30 um wide centred on y = 5.04 inside NWell, full width
Tie contacts           one 0.16 um contact on every site centre line in each strip
NWell                  from the gap's centre line (y = 2.52) up to 5.43, and 0.24 um past the side edges
pSD over the p row     one band from 0.30 um below the p devices up to 4.86, 0.075 um past both edges, in every cell but TAP
=====================  ==============================================================

The tie strips sit under the rails, so every cell carries its own substrate and well ties along its whole width. The NWell runs 0.39 um above the top edge and 0.24 um past the side edges so that it encloses the well tie strip by the kit's 0.24 um (NW.e) in a cell on its own, and so that the wells of neighbouring and flipped rows overlap and merge.

Device rows
-----------

The n-to-p gap is centred on y = 2.52 um, the middle Metal1 track, in every cell, so that the NWell edges of all cells meet at one height and any two cells abut. The nMOS devices hang below the gap and the pMOS devices stand above it, each aligned to the gap side, so a device of any width keeps the gap set by the cell's ``np_gap`` parameter exactly. Devices stay 0.48 um clear of the cell edges, which leaves 1.56 um for the widest nMOS and the widest pMOS at the minimum gap. A wider gap narrows the devices that no longer fit to the room that is left (C2X1 drawn at a 1.20 um gap has 1.44 um pull-up devices in place of 1.5 um), and the topology, and with it the CDL, carries the narrower width.

Gate contacts and input pins sit on the gap's centre line. Internal Metal1 runs on two horizontal tracks 0.48 um either side of it (y = 2.04 um and 3.00 um in the library cells), and vertical Metal1 straps join the n and p drains of a net in one column. Wiring inside a cell uses only poly and Metal1, so Metal2 and above are free for the router. Gates of one net with no other gate between them share a poly bar in the gap and one contact.

Two cross-coupled nets cannot each keep to one track when both have drains in both rows, as the latch nodes Q1 and Q2 of MUTEX2X1 do, because each net's strap would cross the other's track. Such a cell is drawn as two diffusion runs with a break between them. Each run ends at the break on a strap of one latch node, and its last gate belongs to the other node. Two poly bars pass through the gap at the break, each 0.30 um high. The lower one meets the row of pads from below and the upper one from above, so that no notch opens between a bar and its own gate's pad (Gat.b), and each keeps 0.07 um from its row's Activ. At the least gap that clearance sets their place, and they overlap the pads' row by 0.04 um. Each bar runs from a gate on one side to the strap of the same net on the other side, where a poly contact sits under the strap's Metal1, so the two nets pass under each other's straps. A net that a bar carries is routed on each side as a net of its own. The break sets the two straps 0.51 um apart (two contact enclosures and Act.b), and each strap stands 0.48 um from the gate beyond it, a pad and a poly space, because the other bar passes that gate's pad. The bars need a gap of at least 0.92 um, which the template's least gap holds.

A gap is a break that no bar crosses. It ends both rows' diffusion between two contacted diffusion columns, which stand two contact enclosures and Act.b (0.51 um) apart, and the Metal1 tracks run across it. MUTEX2X1 draws each grant's sense inverter beyond a gap, so that the inverter's output strap does not stand in the latch nodes' tracks.

Poly lines
----------

A net that must pass under another net's strap can ride a poly line outside the device rows, which every Metal1 shape crosses freely. The cell names the net and the line, below the n row or above the p row, and the line carries each part of the net that has a contact in the line's row. Each such contact reaches the line through a 0.30 um poly pad with a contact under the contact stack's Metal1, a contact in the other row must share a strap with one in the line's row, and each gate of the net with a device in the line's row runs its poly on to the line. The lines are 0.13 um high. The one below the n row starts at y = 0.38 um, where the Metal1 over a pad's contact keeps 0.18 um from the VSS rail. The one above the p row ends its pads at y = 4.66 um for the same reason against the VDD rail. Every other gate must end a poly space (0.18 um) from a line and every diffusion 0.07 um from it, so a cell with a poly line narrows its nMOS to 1.17 um and its pMOS to 1.00 um at the minimum gap, and the generator refuses a line that would come closer. A gate whose net rides a line needs no contact of its own. MUTEX2X1 carries GB1 and GB2 on the line below the n row.

Pins
----

Every signal pin is Metal1, 0.21 um wide and centred on a site centre line (x = 0.24 + 0.48 k). It crosses at least one Metal1 track (y = 0.42 k) with at least 0.145 um of metal above and below the crossing, which holds a Via1 with its enclosure. Input pins are 0.21 um by 0.44 um pads around the gate contact on the gap's centre track. Output pins are the drain straps where an output drives both rows, which cross the gap and with it that track. An output on one row only, such as TIE's HI and LO, is a contact stack extended to cover a track. VDD and VSS are the rails.

Cell edges
----------

Every shape keeps half of its spacing rule to the left and right edges, so that any two cells abut in any flip. The Activ of the device rows stays 0.105 um inside, half of Act.b. The exceptions are the shapes that must merge with the neighbour's: the NWell, the tie strips and their implants, and the pSD band over the p row. The band is one rectangle from 0.30 um below the p devices (pSD.i) up to 4.86 um, 0.03 um short of the well tie strip (pSD.d1), and it reaches 0.075 um past each side edge. That is exactly the overhang that pSD.c already gives a p diffusion 0.105 um from the edge, so the band only makes it uniform over the row's height. The pSD of two device cells then overlaps into one region, FILL1 carries the band too, and a band keeps 0.11 um from the well ties of a TAP beside it. The pSD over the substrate ties of a TAP stays 0.155 um inside its edges, half of pSD.b. Magic makes pSD from the diffusion when it writes GDS, so the generator adds the band through Magic's mask hints for the PSD layer (the cell property MASKHINTS_PSD).

The n-to-p gap
--------------

The gap between n-type and p-type device diffusion is at least 0.96 um in every cell. The kit's own floor for that distance is 0.62 um, the sum of NW.c and NW.d in the SG13G2 layout rules, and a row of gate contacts already fits within it. The extra 0.34 um is a latchup margin. The latchup modelling paper (single-event latchup modelling with MUSCA SEP3) shows in Section II.B and Fig. 3 that the holding voltage of the parasitic thyristor depends on the distance between the pMOS and nMOS devices of an inverter, because a wider separation isolates the parasitic npn and pnp transistors from each other. Its Section III.B shows that devices close to well and substrate contacts are not triggered, which is why every cell carries both tie strips instead of relying on TAP cells alone. The 0.96 um figure is a design choice made for those reasons, not a latchup pass mark.

The gap is stated once, as the locked specification row np_gap. ``generator/template.tcl`` reads its minimum from that row, cells that give no ``np_gap`` take it, and ``generator/topology.tcl`` refuses a smaller one. The unit tests hold that 0.95 um is refused and 0.96 um accepted.

Cells on the template
---------------------

========  =====  ==========================================================
Cell      Sites  Contents
========  =====  ==========================================================
FILL1     1      rails, tie strips and wells only
TAP       2      substrate ties over the n row and well ties over the p row
INVX1     3      one inverter
NAND2X1   4      two series nMOS and two parallel pMOS
TIE       4      HI and LO outputs driven from diode-connected devices
C2X1      8      C-element with series-device keeper and output inverter
C2PX1     8      C-element whose P input sits in the pull-down stack alone
MUTEX2X1  24     two NAND3 latch halves and their grant filters, with a break, each
                 grant's sense inverter beyond a gap, and its output on a poly line
========  =====  ==========================================================
