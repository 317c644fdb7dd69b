.subckt ctle in vref_pad b0 b1 b2 outp outn vcm bias vdd vss

* SPLIT TAIL
XMT1 source_in bias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 ad=27.2p as=30.6p pd=165.4u ps=186.1u $ 80 bias units, about 0.73 mA per side at tt
XMT2 source_ref bias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 ad=27.2p as=30.6p pd=165.4u ps=186.1u $ matches XMT1

* INPUT PAIR
XM1 outn in source_in vdd sg13_lv_pmos w=120u l=0.13u ng=12 ad=20.4p as=23.8p pd=124.1u ps=144.8u $ near weak inversion, gm/Id about 11 with a 0.19 V gate
XM2 outp vref_pad source_ref vdd sg13_lv_pmos w=120u l=0.13u ng=12 ad=20.4p as=23.8p pd=124.1u ps=144.8u $ matches XM1

* DEGENERATION
XRS source_in source_ref vss rppd w=2u l=4.1u b=0 m=1 $ about 0.57 kohm, gm*Rs/2 near 2.3 sets the DC gain and the peaking ceiling
XCF source_in source_ref cap_cmim w=9u l=9u $ 0.12 pF lifts code 0 just above flat against the output pole
XC0 source_in peak0 cap_cmim w=18u l=18u $ 0.49 pF, unit of the binary code
XC1 source_in peak1 cap_cmim w=25.46u l=25.46u $ 0.97 pF
XC2 source_in peak2 cap_cmim w=36u l=36u $ 1.94 pF, code 7 puts the zero near 80 MHz
XMS0 peak0 switch0 source_ref vdd sg13_lv_pmos w=24u l=0.13u ng=2 ad=4.08p as=8.16p pd=24.68u ps=49.36u $ about 0.23 kohm on, branch pole near 1.4 GHz
XMS1 peak1 switch1 source_ref vdd sg13_lv_pmos w=48u l=0.13u ng=4 ad=8.16p as=12.24p pd=49.36u ps=74.04u $ twice XMS0, same RC
XMS2 peak2 switch2 source_ref vdd sg13_lv_pmos w=96u l=0.13u ng=8 ad=16.32p as=20.4p pd=98.72u ps=123.4u $ four times XMS0, same RC

* LOW-FREQUENCY SHELF
* Every boosting code also closes this branch, which lowers the degeneration from about 11 MHz up and lifts the mid band by about 0.5 dB against the long channel's skin-effect tail. Code 0 leaves it open to stay flat.
XRSH source_in shelf_mid vss rppd w=1u l=20u b=0 m=1 $ about 5.2 kohm, ten times XRS with the switch, since a taller shelf equalises away most of the eTI-MTA gain
XCSH shelf_mid shelf cap_cmim w=40u l=40u $ 2.4 pF, zero near 11 MHz with XRSH and XRS
XMSH0 shelf switch0 source_ref vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u $ about 0.46 kohm on, small against XRSH, and little off-state load at code 0
XMSH1 shelf switch1 source_ref vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u $ matches XMSH0
XMSH2 shelf switch2 source_ref vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u $ matches XMSH0
XRSK shelf source_ref vss rhigh w=0.5u l=67u b=0 m=1 $ about 200 kohm keeper, so shelf has a DC path at code 0, about 0.3 % of XRS

* CODE INVERTERS
XMI0P switch0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static bit, minimum size
XMI0N switch0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static bit, minimum size
XMI1P switch1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static bit, minimum size
XMI1N switch1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static bit, minimum size
XMI2P switch2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static bit, minimum size
XMI2N switch2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static bit, minimum size

* LOADS
* The loads are rhigh because its negative temperature coefficient cancels most of the bias current's rise with temperature, which keeps the output common mode within 0.24 to 0.30 V.
XRL1 outn vss vss rhigh w=8u l=2.1u b=0 m=1 $ about 0.38 kohm, 0.28 V common mode at tt
XRL2 outp vss vss rhigh w=8u l=2.1u b=0 m=1 $ matches XRL1

* COMMON-MODE TAP
XRC1 outp vcm vss rppd w=0.5u l=38u b=0 m=1 $ about 20 kohm, loads the outputs by under 2 %
XRC2 vcm outn vss rppd w=0.5u l=38u b=0 m=1 $ matches XRC1
XCM vcm vss cap_cmim w=18u l=18u $ 0.49 pF holds vcm against slicer kickback during calibration

* WIRE LOADS
XCW1 in vss cparasitic c=5f
XCW2 vref_pad vss cparasitic c=3f
XCW3 source_in vss cparasitic c=5f
XCW4 source_ref vss cparasitic c=5f
XCW5 outp vss cparasitic c=5f
XCW6 outn vss cparasitic c=5f
XCW7 vcm vss cparasitic c=3f
XCW8 bias vss cparasitic c=3f
XCW9 shelf_mid vss cparasitic c=5f
XCW10 shelf vss cparasitic c=10f $ includes the bottom plate of XCSH

.ends ctle
