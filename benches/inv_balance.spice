gs_inv_1 rise and fall delay at fanout 4

* Supply and stimulus
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 200p 60p 60p 1.5n 3n)

* Shape the input edge through a fanout-4 stage
Xdrive in a vdd 0 vdd 0 gs_inv_1
Xa1 a b vdd 0 vdd 0 gs_inv_1
Xa2 a b2 vdd 0 vdd 0 gs_inv_1
Xa3 a b3 vdd 0 vdd 0 gs_inv_1
Xa4 a b4 vdd 0 vdd 0 gs_inv_1

* Load the stage under test with four inverters, each loaded alike
Xb1 b c1 vdd 0 vdd 0 gs_inv_1
Xb2 b c2 vdd 0 vdd 0 gs_inv_1
Xb3 b c3 vdd 0 vdd 0 gs_inv_1
Xb4 b c4 vdd 0 vdd 0 gs_inv_1
Xc1 c1 d1 vdd 0 vdd 0 gs_inv_1
Xc2 c1 d2 vdd 0 vdd 0 gs_inv_1
Xc3 c1 d3 vdd 0 vdd 0 gs_inv_1
Xc4 c1 d4 vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1
tran 1p 3.2n

* Measure the stage from a to b at half swing
let half = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let mismatch_pct = 100 * abs(rise_ps - fall_ps) / ((rise_ps + fall_ps) / 2)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
