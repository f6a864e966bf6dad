Charge of the collected-charge source

* Strike and hold
* The node is held at 0 V, so the source's whole current flows through Vhold.
.param q=60e-15 t0=100p tau=50p
Vhold d 0 0
@STRIKE@

.control
set num_threads=1
tran 0.5p 3n
meas tran charge integ i(vhold) from=0 to=3n
meas tran peak max i(vhold)
meas tran dip min i(vhold)
.endc
.end
