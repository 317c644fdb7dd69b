Bias start-up from a 1 us supply ramp with the CTLE and a strobe tail unit as loads
.include cells/bias.spice
.include cells/ctle.spice

* SUPPLIES
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddctle vdd_ctle 0 pwl(0 0 1u {vdd})
Vddunit vdd_unit 0 pwl(0 0 1u {vdd})

* PAD SIDE
Vsource source 0 dc 0.296
XRsource source pad 0 rppd w=20u l=2.8u b=0 m=1
XRterm pad 0 0 rppd w=20u l=2.8u b=0 m=1
XCpad pad 0 cparasitic c=200f

* BLOCKS
Xbias bias_ctle bias_strobe vref_pad vdd 0 bias
Xctle pad vref_pad 0 0 vdd_ctle outp outn vcm bias_ctle vdd_ctle 0 ctle
XCLoadp outp 0 cparasitic c=80f
XCLoadn outn 0 cparasitic c=80f

* STROBE TAIL UNIT
* One 2u/0.5u PMOS on bias_strobe with its drain held at 0.6 V reports the unit current.
Vunitdrain unit_drain 0 0.6
XMunit unit_drain bias_strobe vdd_unit vdd_unit sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
tran 1n 3u
let bias_current = -1e6 * i(Vdd)
let ctle_current = -1e3 * i(Vddctle)
let unit_current = 1e6 * i(Vunitdrain)
let vref_level = 1e3 * v(vref_pad)
meas tran bias_current_ua avg bias_current from=2.8u to=3u
meas tran ctle_current_ma avg ctle_current from=2.8u to=3u
meas tran strobe_unit_ua avg unit_current from=2.8u to=3u
meas tran vref_pad_mv avg vref_level from=2.8u to=3u
let bias_power_mw = bias_current_ua * 1e-3 * v(vdd)[length(v(vdd)) - 1]
let ctle_level = 0.9 * ctle_current_ma
meas tran ctle_up when ctle_current=$&ctle_level rise=1
let ctle_up_ns = ctle_up * 1e9
print bias_power_mw ctle_up_ns vref_pad_mv strobe_unit_ua
.endc

.end
