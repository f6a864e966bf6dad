gs_inv_1 pfet width sweep at fanout 4

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wn=0.55 wp=1.0

* Inverter with the swept pfet
.subckt sized A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* Supply and stimulus
Vdd vdd 0 1.8
Vin in 0 pulse(0 1.8 200p 60p 60p 1.5n 3n)

* Fanout-4 chain as in the balance bench
Xdrive in a vdd 0 sized
Xa1 a b vdd 0 sized
Xa2 a b2 vdd 0 sized
Xa3 a b3 vdd 0 sized
Xa4 a b4 vdd 0 sized
Xb1 b c1 vdd 0 sized
Xb2 b c2 vdd 0 sized
Xb3 b c3 vdd 0 sized
Xb4 b c4 vdd 0 sized
Xc1 c1 d1 vdd 0 sized
Xc2 c1 d2 vdd 0 sized
Xc3 c1 d3 vdd 0 sized
Xc4 c1 d4 vdd 0 sized

.control
set num_threads=1
foreach width 0.9 1.0 1.1 1.2 1.26
  alterparam wp=$width
  reset
  tran 1p 3.2n
  meas tran rise_s trig v(a) val=0.9 fall=1 targ v(b) val=0.9 rise=1
  meas tran fall_s trig v(a) val=0.9 rise=1 targ v(b) val=0.9 fall=1
  let mismatch_pct = 100 * abs(rise_s - fall_s) / ((rise_s + fall_s) / 2)
  echo "wp = $width rise_s = $&rise_s fall_s = $&fall_s mismatch_pct = $&mismatch_pct"
end
.endc
.end
