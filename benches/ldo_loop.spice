regulator loop gain with the oscillator core as load, en high and en low

.include $ROOT/benches/mixer_load.spice

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
iiref vdd iref 20u
vvctrl ctrl_drive 0 {vctrl}
rvctrl ctrl_drive ctrl 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vhi hi_drive 0 {vdd}
rhi hi_drive hi 1k

* BLOCKS
xbias vdd 0 iref vbn ildo ibuf 0 en pdb enc bias
xldo vdd 0 ctrl vgm vsense vbn ildo 0 pdb ldo
xcore vgm 0 vdd enc hi ip in qp qn tio_core

* BUFFERS AND MIXER LOAD
xbuf vdd 0 ibuf ip in qp qn lo_ip lo_in lo_qp lo_qn 0 pdb lobuf
xload lo_ip lo_in lo_qp lo_qn 0 mixer_load

* TIAN PROBE
* Voltage injection from vgm to vsense, current injection into vsense.
* Together the two runs give the exact return ratio of the loop.
vprobe vsense vgm dc 0 ac 1
iprobe 0 vsense dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let worst_pm = 1e9
let worst_gm = 1e9
let failed = 0
let state = 0
set en_name = high

while state < 2
  if state = 1
    alter ven dc = 0
    set en_name = low
  end

* OPERATING POINT
  op
  let vgm_error = v(vgm) - 2*v(ctrl)
  let supply_ma = -1000*i(vsupply)
  echo "en $en_name: vgm $&v(vgm) V, error $&vgm_error V, supply $&supply_ma mA, ibuf $&v(ibuf) V"
  if abs(vgm_error) > 0.01
    echo "Error: vgm is not twice vctrl with en $en_name"
    let failed = 1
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
  wrdata loop_en_{$en_name}.txt loop_db loop_deg

* MARGINS
* A measure that finds no crossing keeps its old value, so every result is
* preset to a marker that no real margin can reach.
  let unity_deg = 1e12
  let phase_db = 1e12
  let unity_hz = 0
  meas ac unity_deg find loop_deg when loop_db = 0 fall = 1
  meas ac phase_db find loop_db when loop_deg = -180 cross = 1
  meas ac unity_hz when loop_db = 0 fall = 1
  if unity_deg > 1e11
    echo "Error: no unity-gain crossing with en $en_name"
    let failed = 1
  else
    let pm = 180 + unity_deg
    if pm < worst_pm
      let worst_pm = pm
    end
  end
  if phase_db > 1e11
    echo "Error: no -180 degree crossing with en $en_name"
    let failed = 1
  else
    let gm = -phase_db
    if gm < worst_gm
      let worst_gm = gm
    end
  end
  let low_db = loop_db[0]
  echo "en $en_name: loop gain $&low_db dB at 10 Hz, unity gain at $&unity_hz Hz"
  let state = state + 1
end

if failed = 0
  let pm = worst_pm
  let gm = worst_gm
  echo "pm_deg = $&pm"
  echo "gm_db = $&gm"
else
  echo "Error: loop margins not measured"
  quit 1
end
.endc

.end
