dline delay and skew sweep
.include cells/dline.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* STROBE FROM A KIT BUFFER
VS src 0 PULSE(0 {vdd} 0.5n 100p 100p 733.3p 1666.7p)
XB in src vdrv 0 sg13g2_buf_2

* CODES
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 {vdd}

* DEVICE AND SLICER CLOCK LOADS
XU in d0 d1 d2 d3 d4 d5 d6 s0 s1 s2 s3 s4 ck_even ck_odd vdd 0 dline
XLE1 ck_even 0 cparasitic c=8f
XLE2 ck_even 0 cparasitic c=8f
XLE3 ck_even 0 cparasitic c=8f
XLE4 ck_even 0 cparasitic c=20f
XLO1 ck_odd 0 cparasitic c=8f
XLO2 ck_odd 0 cparasitic c=8f
XLO3 ck_odd 0 cparasitic c=8f
XLO4 ck_odd 0 cparasitic c=20f

.control
let vsup = @vdd[dc]
let vhalf = vsup/2
let step_max = 0
let step_min = 1e6
let duty_worst = 50
let prev_code = -10
let prev_delay = 0
let delay_0 = 0
let delay_127 = 0
let spacing_0 = 0
let spacing_16 = 0
let spacing_31 = 0
let prev_spacing = 0
let skew_step_max = 0
let skew_step_min = 1e6
let power_w = 0
echo "code delay_ps" > dline_table.txt

* DELAY CODES
* Every code next to a major carry and a coarse grid in between. The third rising
* edge is measured, so each node has seen two full periods.
foreach code 0 1 2 3 7 8 9 15 16 17 31 32 33 47 48 63 64 65 79 80 95 96 97 111 112 124 125 126 127
  let c = $code
  foreach bit 0 1 2 3 4 5 6
    let v = vsup*(floor(c/2^$bit) - 2*floor(c/2^($bit+1)))
    alter vd$bit dc = v
  end
  tran 5p 11n
  meas tran t_in when v(in)=$&vhalf rise=3
  meas tran t_ev when v(ck_even)=$&vhalf rise=3
  meas tran t_evf when v(ck_even)=$&vhalf fall=1 td=$&t_ev
  meas tran t_ev2 when v(ck_even)=$&vhalf rise=1 td=$&t_evf
  let delay = (t_ev-t_in)*1e12
  let duty = 100*(t_evf-t_ev)/(t_ev2-t_ev)
  echo "$code $&delay" >> dline_table.txt
  if c = 0
    let delay_0 = delay
  end
  if c = 127
    let delay_127 = delay
  end
  if c = prev_code+1
    let step = delay-prev_delay
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  if c > prev_code+1
    if delay-prev_delay < step_min
      let step_min = delay-prev_delay
    end
  end
  if abs(duty-50) > abs(duty_worst-50)
    let duty_worst = duty
  end
  let prev_code = c
  let prev_delay = delay
end

* SKEW CODES AT DELAY CODE 64
foreach bit 0 1 2 3 4 5
  alter vd$bit dc = 0
end
alter vd6 dc = vsup
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  foreach bit 0 1 2 3 4
    let v = vsup*(floor(c/2^$bit) - 2*floor(c/2^($bit+1)))
    alter vs$bit dc = v
  end
  tran 5p 10n
  meas tran t_ev when v(ck_even)=$&vhalf rise=3
  meas tran t_od when v(ck_odd)=$&vhalf rise=1 td=$&t_ev
  let spacing = (t_od-t_ev)*1e12
  if c = 0
    let spacing_0 = spacing
  end
  if c = 16
    let spacing_16 = spacing
    let p = -i(vdd)*v(vdd)
    meas tran power avg p from=4n to=7.333n
    let power_w = power
  end
  if c = 31
    let spacing_31 = spacing
  end
  if c > 0
    if abs(spacing-prev_spacing) > skew_step_max
      let skew_step_max = abs(spacing-prev_spacing)
    end
    if spacing-prev_spacing < skew_step_min
      let skew_step_min = spacing-prev_spacing
    end
  end
  let prev_spacing = spacing
end

* FIGURES
let range_ps = delay_127-delay_0
let skew_pos = spacing_31-spacing_16
let skew_neg = spacing_16-spacing_0
let power_mw = power_w*1000
echo "delay_code0_ps = $&delay_0"
echo "delay_code127_ps = $&delay_127"
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max"
echo "step_min_ps = $&step_min"
echo "spacing_ps = $&spacing_16"
echo "skew_range_pos_ps = $&skew_pos"
echo "skew_range_neg_ps = $&skew_neg"
echo "skew_step_max_ps = $&skew_step_max"
echo "skew_step_min_ps = $&skew_step_min"
echo "spacing_code0_ps = $&spacing_0"
echo "spacing_code31_ps = $&spacing_31"
echo "duty_pct = $&duty_worst"
echo "power_mw = $&power_mw"
.endc
.end
