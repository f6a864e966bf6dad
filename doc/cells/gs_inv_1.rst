gs_inv_1
========

gs_inv_1 is a balanced inverter, three sites wide. Its rise and fall delays at fanout 4 lie within 10% of each other at the typical corner, so that it can drive the SET benches and the clock tree without favouring one edge.

Ports
-----

======  =========  ===========================
port    direction  meaning
======  =========  ===========================
A       input      data in, li1
Y       output     Y = !A, li1
VPWR    inout      supply, met1 rail
VGND    inout      ground, met1 rail
VPB     inout      nwell body
VNB     inout      substrate body
======  =========  ===========================

Devices
-------

======  ========================  ==========  ==========
device  model                     W (um)      L (um)
======  ========================  ==========  ==========
XMN     sky130_fd_pr__nfet_01v8   0.55        0.15
XMP     sky130_fd_pr__pfet_01v8   1.00        0.15
======  ========================  ==========  ==========

The sizes were set with the sweep ``cells/gs_inv_1/sizing.spice`` (``ngspice -b``), which drives the inverter through a fanout-4 stage and loads it with four more, each loaded alike, on the schematic at tt. With the 0.55 um nfet, the sweep gave these mismatches between rise and fall delay.

============  ==============
pfet W (um)   mismatch (%)
============  ==============
0.90          5.8
1.00          4.2
1.10          2.8
1.20          1.6
1.26          0.9
============  ==============

Every width meets the 10% goal, and the delay changes by less than 1% across them. The pfet was held at 1.0 um so that its diffusion stays clear of the input pin, which then reaches the met1 tracks at y = 1.295 and 1.665 um on two li1 tracks, four crossings in all. With the top of the pfet diffusion where it is, a pfet wider than 1.1 um would bring its contacts within li1 spacing of the input pin where the pin reaches that track.

The row ``inv_balance`` of ``signoff/gatedsampling.toml`` runs the same bench on the extracted netlist at tt on every sign-off. In the run made while the cell was drawn (``signoff sim signoff/gatedsampling.toml inv_balance --corner tt``), the rise delay was 97.1 ps and the fall delay 94.2 ps, a mismatch of 3.1%. The schematic gave 72.1 ps and 69.0 ps in the same bench (``--schematic``).
