regulator loop gain at its lightest load: own divider and minimum-load sink, core decoupling on vgm

.include $ROOT/cells/bias.spice

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
iiref vdd iref 20u
vvctrl ctrl_drive 0 {vctrl}
rvctrl ctrl_drive ctrl 1k
ven en 0 {vdd}

* BLOCKS
* The buffers' mirror output is parked on a resistor to vdd.
xbias vdd 0 iref vbn ildo ibuf 0 en pdb enc bias
xldo vdd 0 ctrl vgm vsense vbn ildo 0 pdb ldo
ribuf vdd ibuf 5k

* CORE DECOUPLING
* The core draws no current here; only its four vgm decoupling units stay,
* so the output pole sits where it does in the source.
xdec1 vgm 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec2 vgm 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec3 vgm 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xdec4 vgm 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* TIAN PROBE
* Voltage injection from vgm to vsense, current injection into vsense.
vprobe vsense vgm dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vgm_error = v(vgm) - 2*v(ctrl)
let pass_ma = -1000*i(vsupply)
echo "vgm $&v(vgm) V, error $&vgm_error V, supply $&pass_ma mA"
if abs(vgm_error) > 0.01
  echo "Error: vgm is not twice vctrl"
  quit 1
end

* LOOP GAIN
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 100g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100g
let tv = -{$voltage_run}.v(vgm)/{$voltage_run}.v(vsense)
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_light.txt loop_db loop_deg

* MARGINS
* A measure that finds no crossing keeps its old value, so each result is
* preset to a marker that no real margin can reach.
let unity_deg = 1e12
let phase_db = 1e12
let unity_hz = 0
meas ac unity_deg find loop_deg when loop_db = 0 fall = 1
meas ac phase_db find loop_db when loop_deg = -180 cross = 1
meas ac unity_hz when loop_db = 0 fall = 1
if unity_deg > 1e11
  echo "Error: no unity-gain crossing"
  quit 1
end
if phase_db > 1e11
  echo "Error: no -180 degree crossing"
  quit 1
end
let pm = 180 + unity_deg
let gm = -phase_db
let low_db = loop_db[0]
echo "loop gain $&low_db dB at 10 Hz, unity gain at $&unity_hz Hz"
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
.endc

.end
