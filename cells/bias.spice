.subckt bias bias_ctle bias_strobe vref_pad vdd vss

* BETA MULTIPLIER
XMN1 ngate ngate vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for mirror accuracy at 0.45 V drain
XMN2 pgate ngate degen vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ K = 4 against XMN1
XR1 degen vss vss rppd w=0.5u l=20u b=0 m=1 $ about 10.4 kohm, about 10 uA at tt
XMP1 ngate pgate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ bias unit, same W/L as the mirrors it feeds
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ bias unit

* START-UP
* At zero current XMS3 pulls start high and XMS1 forces current from pgate into ngate. Once running, XMS2 holds start near vss and XMS1 is cut off.
XMS3 start vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up, W/L of 1/20
XMS2 start ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ overpowers XMS3 by far once ngate is up
XMS1 pgate start ngate vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ kick only, source on ngate turns it off by itself

* OUTPUT BRANCHES
XMN3 bias_ctle ngate vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ twice XMN1
XMP3 bias_ctle bias_ctle vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ two bias units at the unit current density
XMN4 bias_strobe ngate vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ equal to XMN1
XMP4 bias_strobe bias_strobe vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one bias unit
XCB1 vdd bias_ctle cap_cmim w=20u l=20u $ 0.6 pF to vdd against tail drain coupling
XCB2 vdd bias_strobe cap_cmim w=14u l=14u $ 0.3 pF to vdd

* PAD MID LEVEL
* vref_pad is a plain divider, so it follows vdd by 0.124 V/V and holds its ratio over process and temperature.
* It sits at the middle of the far-end levels of the 330 mV level target after the long channel at typical.
XRT vdd vref_pad vss rhigh w=0.5u l=35u b=0 m=1 $ about 104 kohm, 10 uA from 1.2 V
XRB vref_pad vss vss rhigh w=0.5u l=4.85u b=0 m=1 $ about 14.6 kohm, 148 mV at 1.2 V
XCV vref_pad vss cap_cmim w=45u l=45u $ 3 pF, 50 ns time constant, holds the CTLE reference gate still

* WIRE LOADS
XCW1 ngate vss cparasitic c=2f
XCW2 pgate vss cparasitic c=2f
XCW3 bias_ctle vss cparasitic c=5f
XCW4 bias_strobe vss cparasitic c=5f
XCW5 vref_pad vss cparasitic c=5f

.ends bias
