CTLE AC response at boost codes 0 and 7 with the slicer load
.include ../cells/bias.spice
.include ../cells/ctle.spice

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddctle vdd_ctle 0 {vdd}

* PAD SIDE
* The source drives the pad through the channel's 40 ohm, and its 0.37 V offset puts the pad at the PAM4 common mode.
Vsource source 0 dc 0.37 ac 1
XRsource source pad 0 rppd w=20u l=2.8u b=0 m=1
XRterm pad 0 0 rppd w=20u l=2.8u b=0 m=1
XCpad pad 0 cparasitic c=200f

* BOOST CODE
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}

* BLOCKS
Xbias bias_ctle bias_strobe vref_pad vdd 0 bias
Xctle pad vref_pad b0 b1 b2 outp outn vcm bias_ctle vdd_ctle 0 ctle

* NEXT STAGES
* Six slicers with two cal switches each, plus 20 fF of wire, on each output.
XCLoadp outp 0 cparasitic c=80f
XCLoadn outn 0 cparasitic c=80f
XCLoadcm vcm 0 cparasitic c=20f
XCLoadstrobe bias_strobe 0 cparasitic c=100f

.control
op
let power_mw = 1e3 * v(vdd_ctle) * (-i(Vddctle))
let out_cm_v = v(vcm)
print power_mw out_cm_v

alterparam code=0
reset
ac dec 40 1e6 1e10
let gain = (v(outp) - v(outn)) / v(pad)
meas ac gain_1m_code0 find vdb(gain) at=1e6
meas ac gain_600m_code0 find vdb(gain) at=600e6
let dc_gain_db_code0 = gain_1m_code0
let boost_low_db = gain_600m_code0 - gain_1m_code0
print dc_gain_db_code0 boost_low_db

alterparam code=7
reset
ac dec 40 1e6 1e10
let gain = (v(outp) - v(outn)) / v(pad)
meas ac gain_1m_code7 find vdb(gain) at=1e6
meas ac gain_600m_code7 find vdb(gain) at=600e6
meas ac peak_db_code7 max vdb(gain)
let boost_top_db = gain_600m_code7 - gain_1m_code7
print boost_top_db
.endc

.end
