strobe receiver and delay line path
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
.include cells/strobe_rx.spice
.include cells/dline.spice

* SUPPLIES
* Each path has its own supply so the power of one path can be read alone.
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* BIAS
* A diode-connected unit at 20 uA stands in for the bias block.
Ib bias 0 20u
XMB bias bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ibs biass 0 20u
XMBS biass biass vdds vdds sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LONG CHANNEL STROBE
VSL srcl 0 SINE(0.18 0.1 600meg 0 0 0)
XRL srcl padl 0 rppd w=10u l=1.27u b=0 m=1
XCL padl 0 cparasitic c=200f

* SHORT CHANNEL STROBE
VSS srcs 0 PULSE(0 0.36 0 300p 300p 533.3p 1666.7p)
XRS srcs pads 0 rppd w=10u l=1.27u b=0 m=1
XCS pads 0 cparasitic c=200f

* CODES
Vhi hi 0 {vdd}

* LONG CHANNEL PATH AT CODE 64
XRXL padl rxl bias vdd 0 strobe_rx
XDL rxl 0 0 0 0 0 0 hi 0 0 0 hi evl odl vdd 0 dline
XLE1 evl 0 cparasitic c=8f
XLE2 evl 0 cparasitic c=8f
XLE3 evl 0 cparasitic c=8f
XLE4 evl 0 cparasitic c=20f
XLO1 odl 0 cparasitic c=8f
XLO2 odl 0 cparasitic c=8f
XLO3 odl 0 cparasitic c=8f
XLO4 odl 0 cparasitic c=20f

* SHORT CHANNEL PATH AT CODE 64
XRXS pads rxs biass vdds 0 strobe_rx
XDS rxs 0 0 0 0 0 0 hi 0 0 0 hi evs ods vdds 0 dline
XSE1 evs 0 cparasitic c=8f
XSE2 evs 0 cparasitic c=8f
XSE3 evs 0 cparasitic c=8f
XSE4 evs 0 cparasitic c=20f
XSO1 ods 0 cparasitic c=8f
XSO2 ods 0 cparasitic c=8f
XSO3 ods 0 cparasitic c=8f
XSO4 ods 0 cparasitic c=20f

.control
tran 5p 26n

* LONG CHANNEL
* The receiver output and ck_even are matched by edge count. This holds only when the
* receiver starts clean, as it does from the settled sine, so the short channel path
* reports no delay.
meas tran tpl when v(padl)=0.18 rise=14
meas tran trl when v(rxl)=0.6 rise=1 td=$&tpl
meas tran trl_fall when v(rxl)=0.6 fall=1 td=$&trl
meas tran trl_next when v(rxl)=0.6 rise=1 td=$&trl_fall
meas tran tel when v(evl)=0.6 rise=12
meas tran tel_fall when v(evl)=0.6 fall=1 td=$&tel
meas tran tel_next when v(evl)=0.6 rise=1 td=$&tel_fall
meas tran tol when v(odl)=0.6 rise=1 td=$&tel
meas tran trl12 when v(rxl)=0.6 rise=12
let p = -i(vdd)*v(vdd)
meas tran pl avg p from=19.333n to=25.333n

* SHORT CHANNEL
meas tran tps when v(pads)=0.18 rise=14
meas tran trs when v(rxs)=0.6 rise=1 td=$&tps
meas tran trs_fall when v(rxs)=0.6 fall=1 td=$&trs
meas tran trs_next when v(rxs)=0.6 rise=1 td=$&trs_fall
meas tran tes when v(evs)=0.6 rise=12
meas tran tes_fall when v(evs)=0.6 fall=1 td=$&tes
meas tran tes_next when v(evs)=0.6 rise=1 td=$&tes_fall
meas tran tos when v(ods)=0.6 rise=1 td=$&tes
let ps = -i(vdds)*v(vdds)
meas tran pws avg ps from=19.333n to=25.333n

* FIGURES
let rx_duty_long = 100*(trl_fall-trl)/(trl_next-trl)
let rx_duty_short = 100*(trs_fall-trs)/(trs_next-trs)
let duty_long = 100*(tel_fall-tel)/(tel_next-tel)
let duty_short = 100*(tes_fall-tes)/(tes_next-tes)
let delay_long = ((trl-tpl)+(tel-trl12))*1e12
let spacing_long = (tol-tel)*1e12
let spacing_short = (tos-tes)*1e12
let power_long = pl*1000
let power_short = pws*1000
echo "rx_duty_long_pct = $&rx_duty_long"
echo "rx_duty_short_pct = $&rx_duty_short"
echo "duty_long_pct = $&duty_long"
echo "duty_short_pct = $&duty_short"
echo "delay_long_ps = $&delay_long"
echo "spacing_long_ps = $&spacing_long"
echo "spacing_short_ps = $&spacing_short"
echo "power_long_mw = $&power_long"
echo "power_short_mw = $&power_short"
.endc
.end
