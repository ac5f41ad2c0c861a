Row template
============

Every row cell of ephemeris-link is built on one template. It is taller than
the kit's 3.78 um rows because each NMOS group sits in a closed ptap1 ring and
each PMOS group in a closed ntap1 ring. The same numbers are held in
``gen/src/row_template.hpp``, which the generator and the site LEF are built
from, and the header's static checks stop the build if a rule value and the
template disagree. Rule names are those of the SG13G2 Layout Rules.

Row and site
------------

=========================  =====================================================
Item                       Value
=========================  =====================================================
Height                     14 tracks of 0.42 um = 5.88 um
Site                       ``eph_core``, 0.48 um by 5.88 um, CLASS CORE, SYMMETRY Y
Cell width                 a whole number of sites
Supply rails               Metal1, 0.44 um wide, VSS centred on y = 0, VDD on y = 5.88 um
Cell symmetry              X and Y, so rows are flipped to share rails
=========================  =====================================================

Every cell's LEF carries the same SITE, so that the files load in any order.
Our rows never hold a kit cell, since the kit's 3.78 um site does not abut
this one.

Tie rings
---------

The ring sides along the rails lie under the rails and are shared with the
flipped row. The sides across the row lie inside the cell with their outer
edge on the cell boundary, so two neighbours merge their sides into one.

=============================  ===========================================================
Item                           Value
=============================  ===========================================================
Side along a rail              Activ 0.30 um wide (Cnt.a plus Cnt.c on each side), centred on the rail
Rail contacts                  one Cont per site, centred in the site, under both rails
Side across the row            Activ 0.15 um wide (Act.a), 0.30 um once merged with a neighbour
ptap1 inner side               Activ from y = 2.55 to 2.70 um, NW.f below the NWell edge
ntap1 inner side               Activ from y = 3.18 to 3.33 um, NW.e above the NWell edge
=============================  ===========================================================

The inner sides carry no contact, so no Metal1 is needed across the middle of
the cell and all the pin tracks stay free. Every point of a ring lies well
within LU.d1 and LU.d of a rail contact.

Wells and implants
------------------

=============================  ===========================================================
Item                           Value
=============================  ===========================================================
NWell                          y = 2.94 um (half height) to 6.27 um, 0.24 um past each cell side (NW.e)
pSD over the ptap1 ring        pSD.c1 (0.03 um) outward, 0.15 um inward beyond the ring Activ
pSD of a PMOS group            fills the ntap1 ring's hole, 0.09 um from the ring Activ
=============================  ===========================================================

The NWell runs 0.39 um past the top edge, where it merges with the NWell of the
flipped row above. A lone ring side of 0.15 um with pSD.c1 on both sides would
give pSD only 0.21 um wide, below pSD.a (0.31 um). The pSD is therefore carried
0.15 um inward, to 0.33 um. This pSD then sets the NMOS region through pSD.d and
pSD.j, as the next table shows. The PMOS pSD keeps 0.09 um (Cnt.g1) from the
ntap1 Activ, more than pSD.d1 asks, so that it also clears the rail contacts.

Cells without devices
---------------------

A filler holds no device, so it needs no tie ring. It takes a plain frame
instead, which draws the rails, the NWell and two pSD bands across the whole
cell and nothing else. A ring of one site would leave a hole of 0.18 um in its
Activ, under Act.b (0.21 um).

=============================  ===========================================================
Item                           Value
=============================  ===========================================================
Rails                          Metal1, as in every cell
NWell                          y = 2.94 to 6.27 um, 0.24 um past each cell side, as in every cell
pSD along VSS                  y = -0.18 to 0.18 um, from side to side
pSD on the ptap1 inner side    y = 2.40 to 2.73 um, from side to side
Activ, GatPoly and Cont        none
=============================  ===========================================================

The NWell and the pSD bands carry those of the neighbours across the filler,
where the neighbours' pSD overlaps the bands. A row that a placer fills with
eph_fill, eph_fill_2 and eph_fill_4 therefore has one NWell along its whole
length. An empty site would leave a notch of 0.48 um in it, and the nBuLay that
the kit's DRC deck derives from the NWell would then fail NBL.b. The generator
refuses a transistor, a resistor or a tie contact in a plain frame.

Top and bottom edges
--------------------

A row shares its top and bottom edges with a flipped row. Of a cell's metal,
only the rails cross these edges, and other Metal1 stays inside. A block's
power grid also puts via stacks on the rails. The flow scripts' ihp-sg13g2 grid
runs TopMetal1 stripes 2.2 um wide across the rows, and wherever a stripe
crosses a rail it drops a stack from TopMetal1 down to the Metal1 rail, at any
x. Each via and metal layer of a cell therefore keeps a band along each edge
clear, as wide as the stack reaches past the edge plus the layer's space rule.

We read the stack from the grid itself. ``make grid-vias`` runs pdngen with the
platform's grid commands over rows of ``eph_core`` and prints the vias it made
with their layer boxes (OpenROAD 26Q2, the kit's tech LEF). On the 0.44 um rail
each layer of the stack is a bar across the stripe, 1.84 um to 2.2 um long and
centred on the edge. A wide wire of ours beside a bar longer than 1 um needs
Mn.e rather than Mn.b, so the metal bands take Mn.e.

==========  ====================  ===================  ==============  =========
Layer       stack bar height      reach past the edge  space rule      band
==========  ====================  ===================  ==============  =========
Via1        0.19 um (cut)         0.095 um             V1.b, 0.22 um   0.315 um
Metal2      0.29 um               0.145 um             Mn.e, 0.24 um   0.385 um
Via2        0.19 um (cut)         0.095 um             Vn.b, 0.22 um   0.315 um
Metal3      0.20 um               0.100 um             Mn.e, 0.24 um   0.340 um
Via3        0.19 um (cut)         0.095 um             Vn.b, 0.22 um   0.315 um
Metal4      0.29 um               0.145 um             Mn.e, 0.24 um   0.385 um
Via4        0.19 um (cut)         0.095 um             Vn.b, 0.22 um   0.315 um
Metal5      0.62 um               0.310 um             Mn.e, 0.24 um   0.550 um
TopVia1     0.42 um (cut)         0.210 um             TV1.b, 0.42 um  0.630 um
==========  ====================  ===================  ==============  =========

Our cells draw nothing above Metal3. TopMetal1, TopVia2 and TopMetal2 are only
kept inside the edges, although a stripe crosses the whole height of a cell.

The generator refuses a Via1, Via2, Metal2 or Metal3 shape in its band, naming
its layer and net, and ``checks/cell_edges.py`` reads every cell's GDS back and
fails on any via or metal past an edge or in its band. ``make grid-vias`` also
places each cell under a stripe at the x of its Metal2 and Metal3 shapes nearest
each edge, and over the two VDD risers of ``eph_cmlbias`` at x = 14.685 um and
30.11 um. It fails if a LEF shape of the cell comes nearer a stack than the
space rule. A cell's vias lie inside its Metal2 and Metal3 pads, which the LEF
carries. In that run every cell keeps at least 0.505 um of Metal2 and 0.595 um
of Metal3 from the nearest bar of a stack. NWell, the tie rings' Activ and pSD
and the rail contacts reach into the flipped row by design.

Device regions
--------------

The generator places transistors only inside these regions and refuses any
other place with the name of the rule that it would break. x is measured from
the nearer cell side.

==========================  ======================  ======================  ==========================
Region                      Activ from the side     gate from the side      gates in y
==========================  ======================  ======================  ==========================
NMOS, in the ptap1 ring     0.48 um (pSD.d)         0.60 um (pSD.j)         0.48 to 2.10 um (pSD.j)
PMOS, in the ntap1 ring     0.42 um (pSD.c)         0.54 um (pSD.i)         3.72 to 5.34 um (pSD.i)
==========================  ======================  ======================  ==========================

Each gate's contact lies on its inner side, above an NMOS and below a PMOS. Its
poly keeps Gat.d from the inner ring side, so the NMOS poly ends by 2.48 um and
the PMOS poly starts at 3.40 um. A single finger can therefore be up to
1.55 um wide in the NMOS region and 1.49 um in the PMOS region, after the
0.21 um gap between the gate contact and the Activ.

Pin tracks
----------

=========================  ===========================================================
Item                       Value
=========================  ===========================================================
Metal1 tracks              y = 0.84 to 5.04 um on the 0.42 um grid
Metal2 tracks              x = 0.24 um + n times 0.48 um, the centre of each site
Pins                       Metal1 strips 0.26 um wide, centred on a Metal2 track
Pin window                 three Metal1 tracks, 0.325 um (a Via1 pad and M1.b) past the outer two
=========================  ===========================================================

The Metal1 tracks at 0.42 and 5.46 um are left out because a 0.16 um wire there
would lie 0.12 um from a rail, short of M1.b. The plan puts the Metal2 tracks
on the 0.48 um grid. We keep that pitch but centre the tracks in the sites.
With the pSD carried inward from the ring sides, a one-finger inverter of four
sites cannot put both its drain column and its gate contact on multiples of
0.48 um without its Activ coming closer to that pSD than pSD.d allows. A track
at a site centre stays on a track when the cell is flipped.

A long strip is pinned only on a window of three Metal1 tracks where no metal
of another net passes above, and the LEF lists that window as the pin. The rest
of the strip, and every other shape of a signal net, is under OBS. A router
then tries few access points, and each of them can be reached. For example, the
OUTN strip of eph_c2m_x1 runs from its drain strap at y = 1.26 um to its load at
5.31 um, crossed by the OUTP strap at 1.68 um, and its pin covers the tracks at
2.94, 3.36 and 3.78 um. Supply pins list all their metal.

Bias track
----------

CML cells take VBN on a Metal3 track along the middle of the row.

=========================  ===========================================================
Item                       Value
=========================  ===========================================================
Layer                      Metal3
Centre                     y = 2.94 um, the bottom edge of the NWell
Width                      0.20 um
End gap                    0.105 um from each cell side
=========================  ===========================================================

Two abutted ends are then 0.21 um apart, the Mn.b space, so abutment never
joins the VBN nets of two cells and the router connects them where it should.
The track leaves 0.22 um to the Metal3 tracks on either side.

The rule-4 check reads the centre, width and end gap from this table and not
from the generator, whose constants draw the track, so that a wrong constant
shows as a fault.

Example
-------

eph_inv_x1 is four sites wide (1.92 um, 11.29 um\ :sup:`2`). Its NMOS is
0.74/0.13 um with Activ from x = 0.54 to 1.35 um, and its PMOS is 1.12/0.13 um
at the same x. The drains share the Y pin on the Metal2 track at x = 1.20 um and
both gate contacts sit on the A pin at x = 0.72 um.
