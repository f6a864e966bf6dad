Row template
============

Every row cell of gatedsampling is drawn on one template. The template takes the height and track plan of the kit's high-speed library under a site of its own, ``gs_site``, so that the cells place with OpenROAD's sky130hs technology LEF and track script. Each row cell is a whole number of sites wide and carries areaid.standardc (81/4) over its full outline.

The numbers are kept once, in ``tech/template.tcl``, which the Magic procedures, the GDS finishing step and the tests all read. The site is also written in ``tech/gs_site.lef``.

Numbers
-------

=============================  ===================================  ===========================================================
item                           value                                reason
=============================  ===================================  ===========================================================
site                           0.48 by 3.33 um, CLASS CORE,         height and li1 pitch of the kit's high-speed library
                               SYMMETRY Y
manufacturing grid             0.005 um                             every coordinate is checked against it before Magic paints
li1 tracks                     vertical, pitch 0.48 um, first at    one track on each site centre
                               x = 0.24 um
met1 tracks                    horizontal, pitch 0.37 um, first     nine tracks a row, seven of them clear of the rails
                               at y = 0.185 um
met2 tracks                    vertical, pitch 0.48 um, offset      as the kit's track script
                               0.24 um
met1 rails                     0.48 um wide, centred on the bottom  the lowest and highest met1 tracks lie under the rails
                               (VGND) and top (VPWR) edges
li1 rails                      0.17 um wide under each met1 rail,   the mcons tie li1 to met1 along the whole rail
                               one mcon at every site centre
nwell                          y = 1.665 to 3.52 um, 0.19 um past   overlaps the neighbour's well, and the mirrored row's
                               both sides                           well above, so the wells merge
nsdm band                      y = -0.19 to 1.665 um, full cell     meets the flipped row below with the same implant
                               width
psdm band                      y = 1.665 to 3.52 um, full cell      meets the flipped row above with the same implant
                               width
tap implant strip              0.38 um of the row's own implant     a tap's swapped implant would otherwise meet a neighbour's
                               along each rail                      band only at a corner (nsdm.1, psdm.1)
side clearance, li1            0.085 um                             half of li.3
side clearance, met1           0.07 um                              half of met1.2
side clearance, poly           0.105 um                             half of poly.2
side clearance, diffusion      0.135 um                             half of difftap.3
signal pins                    li1 only, two or more met1 track     checked by the generator for every signal pin
                               crossings
taps                           gs_tap, ``tapcell -distance 14``     28 um pitch in a row, rows staggered by 14 um
widest row cell                27 um                                leaves room between two taps of one row
=============================  ===================================  ===========================================================

Rails of neighbouring rows are shared, since OpenROAD flips every other row. Signal pins are drawn on li1 and reached by the router through an mcon at a crossing of an li1 track and a free met1 track. An mcon centred on the crossing must lie wholly inside the pin.

Devices
-------

Transistors are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 from Magic's device generator, with no guard ring and no mcon or met1 over the source, drain and gate contacts (``guard 0``, ``viasrc 0``, ``viadrn 0``, ``viagate 0``). A device of several fingers is tiled from single-finger generator cells, so that neighbouring fingers share one source or drain column. The generator cells are flattened into the row cell before it is written.

nfet diffusion stays at least 0.34 um below the nwell edge and pfet diffusion at least 0.18 um inside it. Gates end at least 0.105 um from the top and bottom edges, where the mirrored row's poly may lie.

Larger cells place their devices in strips. A strip is a row of gate columns whose neighbours share one contact column, each gate half its length plus 0.145 um from the contacts on either side. A column holds an nfet, a pfet or both on one poly gate, and the gate is contacted between the rows at one of two levels. Neighbouring gates use different levels, since two contacts at the same height would be closer than the poly spacing allows.

=============================  ===================================  ===========================================================
item                           value                                reason
=============================  ===================================  ===========================================================
nfet diffusion                 y = 0.29 um to at most 0.84 um       leaves li1 spacing below the low contact level
pfet diffusion                 y = 3.05 um down to at most 2.09 um  leaves li1 spacing above the high contact level
low contact level              li1 y = 1.03 to 1.38 um              holds an mcon on the met1 track at 1.295 um
high contact level             li1 y = 1.55 to 1.90 um              holds an mcon on the met1 track at 1.665 um
contact offset                 0.145 um plus half the gate length   as Magic's generator draws a single finger
break between strips           0.56 um between contact centres      difftap.3 between the two diffusions
strip offset                   0.12 um                              a vertical li1 strip beside an end contact clears the
                                                                    next gate's contact
=============================  ===================================  ===========================================================

Contacts inside a strip stay within their row. Vertical li1 strips in the breaks join the nfet and pfet contacts at the ends of strips and carry the pins, and li1 runs along a contact level join a gate to a strip. Nets that cross several strips run on met1 tracks, reaching a gate contact through an mcon on its level and, where the net uses another track, a short vertical met1 jumper.

Building a cell
---------------

A cell is described by ``cells/CELL/layout.tcl``, which calls the procedures of ``tech/magic.tcl``.

=====================  ==============================================================
procedure              what it draws
=====================  ==============================================================
``gs::cell_begin``     starts a cell of a given number of sites
``gs::rails``          met1 and li1 rails with their mcons, and the VPWR and VGND pins
``gs::wells``          the nwell, and the VPB and VNB pins unless the cell is a tap
``gs::device``         a transistor of one or more fingers, returning its geometry
``gs::strip``          a strip of gate columns with their gate contacts
``gs::column``         a strip column described by the schematic's device names and sizes
``gs::rail``           ties a strip's contact column to its rail
``gs::join``           a vertical li1 strip joined to a contact column in both rows
``gs::run``            an li1 run along a gate contact level
``gs::track_wire``     a met1 wire along a track with an mcon at each stop
``gs::jumper``         an mcon on a gate contact and a vertical met1 wire to another track
``gs::inverter_pair``  two inverters in series on one strip, as in the flip-flops' delay paths
``gs::keeper``         the XB inverter and the keeper of a flip-flop's node X
``gs::output_stage``   a flip-flop's second stage, latch, output inverter and Q pin
``gs::wire``           a straight li1, met1 or poly wire
``gs::mcon``           an mcon with its li1 and met1 pads
``gs::paint``          any Magic layer over a rectangle in um
``gs::pin``            a port, placed in the order of the schematic at the end
``gs::cell_end``       flattens the cell, checks pin access and writes GDS and LEF
=====================  ==============================================================

Magic derives nsdm and psdm around each diffusion and writes areaid.standardc only around its standard-cell device types. ``tech/finish_gds.py`` therefore replaces the implants with the full-width bands above and marks the whole outline with areaid.standardc. Where a tap diffusion lies in the other half of the row, its implant is widened to the cell width and cut out of that half's band, which leaves the rail strips in place. ``tech/finish_lef.tcl`` removes the well shapes from the VPB and VNB pins, since the technology LEF has no well layers, and adds VNB where Magic left it out. Before it writes the abstract, it checks that every block of Magic's LEF is closed and that the file ends with END LIBRARY, and it compares the pins with the ports of the cell's schematic. A truncated LEF or a missing pin stops the build.

The judged layout is the finished file ``build/gds/CELL.gds``.
