* velsense core_ol: open-loop gain of the core alone at 0.9 V output
.include ../spice/velsense_core.spice
.include bench_parts.inc

.param vdd=1.8

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias iref={iref} cline={cline}
ven en 0 {vdd}

* Inputs near the real common mode, AC drive on VP
vp vp 0 dc 0.1 ac 1

* DC servo: VN follows OUT through a 1 GH choke, so the loop is closed at DC only
* and OUT settles at 0.9 V plus the offset; the 1 F capacitor grounds it for AC
lservo out servo 1G
cservo servo 0 1
eservo vn 0 value={0.1 + v(servo) - 0.9}

* Loads: the network's legs to the shunt ground and the ADC
rload out 0 90k
xadc out 0 bench_adc

xdut vdd 0 ibias en vp vn out ena enb runa runb velsense_core

.control
set num_threads=1
save v(out) v(vp) v(vn)
op
echo "out_v = $&v(out)"
ac lin 1 10 10
let a = v(out)/(v(vp) - v(vn))
let gain_db = db(a)
echo "dc_gain_db = $&gain_db"
.endc
.end
