ser4 retiming margins, latency and bit check
.include cells/ser4.spice

.param ui={1/1.2e9}
.param period={4*ui}
.param start=0.5n
.param edge=50p
.csparam ui={ui}
.csparam period={period}
.csparam start={start}

* SUPPLIES
Vdd vdd 0 {vdd}
Vser vdd_ser 0 {vdd}

* QUARTER-RATE CLOCKS
Vck0 ck0_source 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vck90 ck90_source 0 PULSE(0 {vdd} {start+ui} {edge} {edge} {period/2-edge} {period})
Vck180 ck180_source 0 PULSE(0 {vdd} {start+2*ui} {edge} {edge} {period/2-edge} {period})
Vck270 ck270_source 0 PULSE(0 {vdd} {start+3*ui} {edge} {edge} {period/2-edge} {period})
Xbuf_ck0 ck0 ck0_source vdd 0 sg13g2_buf_2
Xbuf_ck90 ck90 ck90_source vdd 0 sg13g2_buf_2
Xbuf_ck180 ck180 ck180_source vdd 0 sg13g2_buf_2
Xbuf_ck270 ck270 ck270_source vdd 0 sg13g2_buf_2

* DATA WORDS
* d0 d1 d2 d3 per word: 0000 1111 0101 1010 0011 0000 0010 0000 1100 0010 1000 1111
* Each bit changes 300 ps after ck0 rises, as from the gearbox flip-flops.
Vd0 d0_source 0 PWL(0.0000n 0 4.1333n 0 4.1833n {vdd} 7.4667n {vdd} 7.5167n 0 10.8000n 0
+ 10.8500n {vdd} 14.1333n {vdd} 14.1833n 0 27.4667n 0 27.5167n {vdd} 30.8000n {vdd}
+ 30.8500n 0 34.1333n 0 34.1833n {vdd})
Vd1 d1_source 0 PWL(0.0000n 0 4.1333n 0 4.1833n {vdd} 10.8000n {vdd} 10.8500n 0 27.4667n 0
+ 27.5167n {vdd} 30.8000n {vdd} 30.8500n 0 37.4667n 0 37.5167n {vdd})
Vd2 d2_source 0 PWL(0.0000n 0 4.1333n 0 4.1833n {vdd} 7.4667n {vdd} 7.5167n 0 10.8000n 0
+ 10.8500n {vdd} 17.4667n {vdd} 17.5167n 0 20.8000n 0 20.8500n {vdd} 24.1333n {vdd}
+ 24.1833n 0 30.8000n 0 30.8500n {vdd} 34.1333n {vdd} 34.1833n 0 37.4667n 0
+ 37.5167n {vdd})
Vd3 d3_source 0 PWL(0.0000n 0 4.1333n 0 4.1833n {vdd} 10.8000n {vdd} 10.8500n 0 14.1333n 0
+ 14.1833n {vdd} 17.4667n {vdd} 17.5167n 0 37.4667n 0 37.5167n {vdd})
Xbuf_d0 d0 d0_source vdd 0 sg13g2_buf_2
Xbuf_d1 d1 d1_source vdd 0 sg13g2_buf_2
Xbuf_d2 d2 d2_source vdd 0 sg13g2_buf_2
Xbuf_d3 d3 d3_source vdd 0 sg13g2_buf_2

* SERIALISER AND LOAD
Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd_ser 0 ser4
XCq q 0 cparasitic c=10f

* ROUTING
XCck0 ck0 0 cparasitic c=5f
XCck90 ck90 0 cparasitic c=5f
XCck180 ck180 0 cparasitic c=5f
XCck270 ck270 0 cparasitic c=5f
XCd0 d0 0 cparasitic c=2f
XCd1 d1 0 cparasitic c=2f
XCd2 d2 0 cparasitic c=2f
XCd3 d3 0 cparasitic c=2f

.control
tran 1p 44n 0 5p
linearize v(vdd) v(ck0) v(ck90) v(ck180) v(ck270) v(d0) v(q) v(xser.retimed0) v(xser.retimed1) v(xser.retimed2) v(xser.retimed3) vser#branch

let vsup = v(vdd)[0]
let half = vsup/2
let top = 0.9*vsup
let bottom = 0.1*vsup
let words = 12
compose pattern values 0 0 0 0 1 1 1 1 0 1 0 1 1 0 1 0 0 0 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1

* Crossing times inside a window, to the 1 ps grid
define lastbelow(sg, lvl, ta, tb) vecmax(time*(sg lt lvl)*(time ge ta)*(time le tb))
define lastabove(sg, lvl, ta, tb) vecmax(time*(sg gt lvl)*(time ge ta)*(time le tb))
define firstbelow(sg, lvl, ta, tb) vecmin(time*(sg lt lvl)*(time ge ta)*(time le tb) + (1 - (sg lt lvl)*(time ge ta)*(time le tb)))
define firstabove(sg, lvl, ta, tb) vecmin(time*(sg gt lvl)*(time ge ta)*(time le tb) + (1 - (sg gt lvl)*(time ge ta)*(time le tb)))

* MUX WINDOWS OF WORD 1
let word1 = start + period
let tck0 = lastbelow(v(ck0), half, word1 - ui/2, word1 + ui/2)
let open0 = lastbelow(v(ck90), half, word1 + ui/2, word1 + 3*ui/2)
let open1 = lastbelow(v(ck180), half, word1 + 3*ui/2, word1 + 5*ui/2)
let open2 = lastbelow(v(ck270), half, word1 + 5*ui/2, word1 + 7*ui/2)
let open3 = lastbelow(v(ck0), half, word1 + 7*ui/2, word1 + 9*ui/2)
let close0 = lastabove(v(ck0), half, word1 + 3*ui/2, word1 + 5*ui/2)
let close1 = lastabove(v(ck90), half, word1 + 5*ui/2, word1 + 7*ui/2)
let close2 = lastabove(v(ck180), half, word1 + 7*ui/2, word1 + 9*ui/2)
let close3 = lastabove(v(ck270), half, word1 + 9*ui/2, word1 + 11*ui/2)
compose opening values $&open0 $&open1 $&open2 $&open3
compose closing values $&close0 $&close1 $&close2 $&close3

* RETIMED DATA AGAINST ITS WINDOW
* Settled and held mean within 10 % of the rail. Words that repeat a bit give no edge and are skipped.
let setup_all = 1
let hold_all = 1
foreach bit 0 1 2 3
  let setup_bit = 1
  let hold_bit = 1
  let k = 1
  while k lt words
    let now = pattern[4*k + $bit]
    let before = pattern[4*k - 4 + $bit]
    let window_open = opening[$bit] + (k - 1)*period
    let window_close = closing[$bit] + (k - 1)*period
    if now ne before
      if now gt 0
        let settled = lastbelow(v(xser.retimed$bit), top, window_close - period, window_close)
      else
        let settled = lastabove(v(xser.retimed$bit), bottom, window_close - period, window_close)
      end
      let setup = window_open - settled
      if setup lt setup_bit
        let setup_bit = setup
      end
    end
    if k lt words - 1
      let after = pattern[4*k + 4 + $bit]
      if after ne now
        if now gt 0
          let left = firstbelow(v(xser.retimed$bit), top, window_open, window_open + period)
        else
          let left = firstabove(v(xser.retimed$bit), bottom, window_open, window_open + period)
        end
        let hold = left - window_close
        if hold lt hold_bit
          let hold_bit = hold
        end
      end
    end
    let k = k + 1
  end
  let setup_ps = setup_bit*1e12
  let hold_ps = hold_bit*1e12
  echo "setup_d{$bit}_ps = $&setup_ps"
  echo "hold_d{$bit}_ps = $&hold_ps"
  if setup_bit lt setup_all
    let setup_all = setup_bit
  end
  if hold_bit lt hold_all
    let hold_all = hold_bit
  end
end

* LATENCY
* Word 1 starts with a rising d0 after the 0 of word 0, so its first q edge gives the latency.
let first_edge = lastbelow(v(q), half, tck0 + ui/2, tck0 + 2*ui)
let latency = first_edge - tck0

* Q EDGES
* Word 2 starts with a falling d0, one period after the rising edge above.
let rise_time = lastbelow(v(q), top, first_edge - ui/2, first_edge + ui/2) - lastbelow(v(q), bottom, first_edge - ui/2, first_edge + ui/2)
let second_edge = first_edge + period
let fall_time = lastabove(v(q), bottom, second_edge - ui/2, second_edge + ui/2) - lastabove(v(q), top, second_edge - ui/2, second_edge + ui/2)

* Q BIT BY BIT
let step = time[1] - time[0]
let errors = 0
let checked = 0
let glitches = 0
let excursion_max = 0
let offset_min = 1
let offset_max = -1
let k = 1
while k lt words
  let i = 0
  while i lt 4
    let expected = pattern[4*k + i]
    let previous = pattern[4*k + i - 1]
    let boundary = tck0 + (k - 1)*period + i*ui
    if expected ne previous
      if expected gt 0
        let crossing = lastbelow(v(q), half, boundary + latency - ui/2, boundary + latency + ui/2)
      else
        let crossing = lastabove(v(q), half, boundary + latency - ui/2, boundary + latency + ui/2)
      end
      let offset = crossing - boundary
      if offset lt offset_min
        let offset_min = offset
      end
      if offset gt offset_max
        let offset_max = offset
      end
    end
    let index = floor((boundary + latency + ui/2)/step + 0.5)
    let sampled = v(q)[index] gt half
    if sampled ne expected
      let errors = errors + 1
    end
    let checked = checked + 1
    let check_from = boundary + latency + 0.2*ui*(expected ne previous)
    let next = expected
    if 4*k + i + 1 lt 4*words
      let next = pattern[4*k + i + 1]
    end
    let check_till = boundary + latency + ui - 0.2*ui*(next ne expected)
    let inside = (time ge check_from)*(time le check_till)
    if expected gt 0
      let excursion = vsup - vecmin(v(q)*inside + vsup*(1 - inside))
    else
      let excursion = vecmax(v(q)*inside)
    end
    if excursion gt 0.1*vsup
      let glitches = glitches + 1
    end
    if excursion gt excursion_max
      let excursion_max = excursion
    end
    let i = i + 1
  end
  let k = k + 1
end

* LAUNCH AND POWER
let launch = lastbelow(v(d0), half, tck0, tck0 + ui) - tck0
let span = (time ge tck0)*(time le tck0 + (words - 1)*period)
let power = -mean(vser#branch*span)/mean(span)*vsup

let margin_ps = setup_all*1e12
if hold_all lt setup_all
  let margin_ps = hold_all*1e12
end
let setup_ps = setup_all*1e12
let hold_ps = hold_all*1e12
let latency_ps = latency*1e12
let spread_ps = (offset_max - offset_min)*1e12
let excursion_mv = excursion_max*1e3
let launch_ps = launch*1e12
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let power_uw = power*1e6
echo "setup_min_ps = $&setup_ps"
echo "hold_min_ps = $&hold_ps"
echo "margin_min_ps = $&margin_ps"
echo "latency_ps = $&latency_ps"
echo "latency_spread_ps = $&spread_ps"
echo "bit_errors = $&errors"
echo "bits_checked = $&checked"
echo "q_glitches = $&glitches"
echo "q_excursion_mv = $&excursion_mv"
echo "q_rise_ps = $&rise_ps"
echo "q_fall_ps = $&fall_ps"
echo "launch_ps = $&launch_ps"
echo "power_uw = $&power_uw"
.endc
.end
