Template
========

Every SICLE cell is drawn on one template, 5.04 um high and a whole number of 0.48 um sites wide. The constants live in ``generator/template.tcl`` and the drawing in ``generator/place.tcl``. The figures below are those of the drawing at the minimum gap of 0.96 um, as built by ``make`` and measured on ``build/gds``.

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
pSD over the p row     one band from 0.30 um below the p devices up to 4.86, 0.075 um past both edges
=====================  ==============================================================

The tie strips sit under the rails, so every cell carries its own substrate and well ties along its whole width. The NWell runs 0.39 um above the top edge and 0.24 um past the side edges so that it encloses the well tie strip by the kit's 0.24 um (NW.e) in a cell on its own, and so that the wells of neighbouring and flipped rows overlap and merge.

Device rows
-----------

The n-to-p gap is centred on y = 2.52 um, the middle Metal1 track, or on the nearest other track at which both rows fit when a wide gap leaves too little room above or below (C2X1 drawn at a 1.20 um gap centres it on y = 2.10 um). The nMOS devices hang below the gap and the pMOS devices stand above it, each aligned to the gap side, so a device of any width keeps the gap set by the cell's ``np_gap`` parameter exactly. Devices must stay 0.48 um clear of the cell edges, which leaves 1.56 um for the widest nMOS and the widest pMOS at the minimum gap. A wider gap leaves correspondingly less, and the generator refuses a device that does not fit.

Gate contacts and input pins sit on the gap's centre line. Internal Metal1 runs on two horizontal tracks 0.48 um either side of it (y = 2.04 um and 3.00 um in the library cells), and vertical Metal1 straps join the n and p drains of a net in one column. Wiring inside a cell uses only poly and Metal1, so Metal2 and above are free for the router. Gates of one net with no other gate between them share a poly bar in the gap and one contact.

Pins
----

Every signal pin is Metal1, 0.21 um wide and centred on a site centre line (x = 0.24 + 0.48 k). It crosses at least one Metal1 track (y = 0.42 k) with at least 0.145 um of metal above and below the crossing, which holds a Via1 with its enclosure. Input pins are 0.21 um by 0.44 um pads around the gate contact on the gap's centre track. Output pins are the drain straps, which cross the gap and with it that track. VDD and VSS are the rails.

Cell edges
----------

Every shape keeps half of its spacing rule to the left and right edges, so that any two cells abut in any flip. The Activ of the device rows stays 0.105 um inside, half of Act.b. The exceptions are the ones that must merge with the neighbour: the NWell, the tie strips and their implants, and the pSD band over the p row. The band reaches 0.075 um past each edge, so that the pSD of two device cells overlaps, two bands across a one-site FILL1 stay 0.33 um apart (pSD.b is 0.31 um), and a band keeps 0.03 um from the well ties in a TAP beside it (pSD.d1). The pSD over the substrate ties of a TAP stays 0.155 um inside its edges, half of pSD.b.

The n-to-p gap
--------------

The gap between n-type and p-type device diffusion is at least 0.96 um in every cell. The kit's own floor for that distance is 0.62 um, the sum of NW.c and NW.d in the SG13G2 layout rules, and a row of gate contacts already fits within it. The extra 0.34 um is a latchup margin. The latchup modelling paper (single-event latchup modelling with MUSCA SEP3) shows in Section II.B and Fig. 3 that the holding voltage of the parasitic thyristor depends on the distance between the pMOS and nMOS devices of an inverter, because a wider separation isolates the parasitic npn and pnp transistors from each other. Its Section III.B shows that devices close to well and substrate contacts are not triggered, which is why every cell carries both tie strips instead of relying on TAP cells alone. The 0.96 um figure is a design choice made for those reasons, not a latchup pass mark.

The gap is stated once, as the locked specification row np_gap. ``generator/topology.tcl`` refuses an ``np_gap`` below 0.96 um, and the unit tests hold that 0.95 um is refused and 0.96 um accepted.

Cells on the template
---------------------

=====  =====  ==========================================================
Cell   Sites  Contents
=====  =====  ==========================================================
FILL1  1      rails, tie strips and wells only
TAP    2      substrate ties over the n row and well ties over the p row
INVX1  3      one inverter
TIE    4      HI and LO outputs driven from diode-connected devices
C2X1   8      C-element with series-device keeper and output inverter
=====  =====  ==========================================================
