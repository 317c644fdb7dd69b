refdac settling after a full-scale code step, and kickback at 600 MHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/refdac.spice

* SUPPLY
Vdd vdd 0 {vdd}

* CODE STEP FROM 0 TO 127 AT 50 NS
Vcode d 0 PWL(0 0 50n 0 50.1n {vdd})
XB0 c0 d vdd 0 sg13g2_buf_2
XB1 c1 d vdd 0 sg13g2_buf_2
XB2 c2 d vdd 0 sg13g2_buf_2
XB3 c3 d vdd 0 sg13g2_buf_2
XB4 c4 d vdd 0 sg13g2_buf_2
XB5 c5 d vdd 0 sg13g2_buf_2
XB6 c6 d vdd 0 sg13g2_buf_2

* DAC
XDAC c0 c1 c2 c3 c4 c5 c6 refp refn vdd 0 refdac

* SLICER REFERENCE GATES
* One even and one odd slicer sit on each output, with the tail near vdd as in evaluation.
XMLP1 vdd refp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMLP2 vdd refp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMLN1 vdd refn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMLN2 vdd refn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* KICKBACK FROM 1.5 US
* Both outputs take the same kick, as from one slicer's reference pair.
* The MIM (3.4 fF) passes 4 fC per clock edge at 1.2 V.
Vclock ck0 0 PULSE(0 {vdd} 1.5u 50p 50p 783.3p 1.6667n)
XBK ck ck0 vdd 0 sg13g2_buf_2
XKP ck refp cap_cmim w=1.45u l=1.45u
XKN ck refn cap_cmim w=1.45u l=1.45u

.tran 0.1n 1.7u 0 2n

.control
run
let diff = v(refp) - v(refn)

* SETTLING
* The LSB is taken from this run's own full-scale swing.
let settled = time lt 1.45u
let last = mean(settled) * length(settled) - 1
let initial = diff[0]
let final = diff[last]
let lsb = abs(final - initial) / 127
let outside = (abs(diff - final) gt lsb) * settled
let settle = (vecmax(time * outside) - 50n) * 1e9

* KICKBACK
let quiet = time lt 1.49u
let last = mean(quiet) * length(quiet) - 1
let refp_before = v(refp)[last]
let refn_before = v(refn)[last]
let kick_p = 1000 * vecmax(abs(v(refp) - refp_before) * (1 - quiet))
let kick_n = 1000 * vecmax(abs(v(refn) - refn_before) * (1 - quiet))
let kick = kick_p
if kick_n > kick_p
  let kick = kick_n
end

echo "settle_ns = $&settle"
echo "kick_mv = $&kick"
quit
.endc
.end
