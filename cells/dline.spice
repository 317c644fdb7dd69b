.subckt dline in d0 d1 d2 d3 d4 d5 d6 s0 s1 s2 s3 s4 ck_even ck_odd vdd vss

* INPUT BUFFER
XMI1 n0 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the receiver output
XMI2 n0 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS for a mid-rail threshold

* INVERTER CHAIN
* Loaded stages come in adjacent pairs so each bit slows one rising and one falling
* transition of the strobe, which keeps the duty cycle flat over the code range.
* Nodes n9, n10, n15 and n16 carry only light loads and separate the heavy groups,
* because two heavily loaded neighbours add delay beyond the sum of their parts.
XMN1 n1 n0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP1 n1 n0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN3 n3 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN4 n4 n3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP4 n4 n3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN5 n5 n4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP5 n5 n4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN6 n6 n5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP6 n6 n5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN7 n7 n6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP7 n7 n6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN8 n8 n7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP8 n8 n7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN9 n9 n8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP9 n9 n8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN10 n10 n9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP10 n10 n9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN11 n11 n10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP11 n11 n10 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN12 n12 n11 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP12 n12 n11 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN13 n13 n12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP13 n13 n12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN14 n14 n13 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP14 n14 n13 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN15 n15 n14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP15 n15 n14 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN16 n16 n15 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP16 n16 n15 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN17 n17 n16 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP17 n17 n16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN18 n18 n17 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP18 n18 n17 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN19 n19 n18 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP19 n19 n18 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive
XMN20 n20 n19 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sets about 5 ps per load unit at tt
XMP20 n20 n19 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances rise and fall drive

* SWITCHED LOADS
* One unit is a MIM cap grounded through an NMOS at its bottom plate, so an off unit
* leaves only the series junction. Cap widths per bit are trimmed by 1 to 5 % to
* cancel the neighbour interaction inside each group and keep the carries monotonic.
XC1_6 n1 c1_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS1_6 c1_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC1_3 n1 c1_3 cap_cmim w=1.239u l=1.25u m=4 $ 4 units of d3, width trimmed for step linearity
XMS1_3 c1_3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC2_6 n2 c2_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS2_6 c2_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC2_3 n2 c2_3 cap_cmim w=1.239u l=1.25u m=4 $ 4 units of d3, width trimmed for step linearity
XMS2_3 c2_3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC3_6 n3 c3_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS3_6 c3_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC3_3 n3 c3_3 cap_cmim w=1.239u l=1.25u m=4 $ 4 units of d3, width trimmed for step linearity
XMS3_3 c3_3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC4_6 n4 c4_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS4_6 c4_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC4_3 n4 c4_3 cap_cmim w=1.239u l=1.25u m=4 $ 4 units of d3, width trimmed for step linearity
XMS4_3 c4_3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC5_6 n5 c5_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS5_6 c5_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC5_2 n5 c5_2 cap_cmim w=1.252u l=1.25u m=2 $ 2 units of d2, width trimmed for step linearity
XMS5_2 c5_2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC6_6 n6 c6_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS6_6 c6_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC6_2 n6 c6_2 cap_cmim w=1.252u l=1.25u m=2 $ 2 units of d2, width trimmed for step linearity
XMS6_2 c6_2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC7_6 n7 c7_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS7_6 c7_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC7_2 n7 c7_2 cap_cmim w=1.252u l=1.25u m=2 $ 2 units of d2, width trimmed for step linearity
XMS7_2 c7_2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC8_6 n8 c8_6 cap_cmim w=1.241u l=1.25u m=16 $ 16 units of d6, width trimmed for step linearity
XMS8_6 c8_6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC8_2 n8 c8_2 cap_cmim w=1.252u l=1.25u m=2 $ 2 units of d2, width trimmed for step linearity
XMS8_2 c8_2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC9_1 n9 c9_1 cap_cmim w=1.201u l=1.25u m=2 $ 2 units of d1, width trimmed for step linearity
XMS9_1 c9_1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC10_1 n10 c10_1 cap_cmim w=1.201u l=1.25u m=2 $ 2 units of d1, width trimmed for step linearity
XMS10_1 c10_1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC11_5 n11 c11_5 cap_cmim w=1.269u l=1.25u m=16 $ 16 units of d5, width trimmed for step linearity
XMS11_5 c11_5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC12_5 n12 c12_5 cap_cmim w=1.269u l=1.25u m=16 $ 16 units of d5, width trimmed for step linearity
XMS12_5 c12_5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC13_5 n13 c13_5 cap_cmim w=1.269u l=1.25u m=16 $ 16 units of d5, width trimmed for step linearity
XMS13_5 c13_5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC14_5 n14 c14_5 cap_cmim w=1.269u l=1.25u m=16 $ 16 units of d5, width trimmed for step linearity
XMS14_5 c14_5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC15_0 n15 c15_0 cap_cmim w=1.198u l=1.25u m=1 $ 1 units of d0, width trimmed for step linearity
XMS15_0 c15_0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC16_0 n16 c16_0 cap_cmim w=1.198u l=1.25u m=1 $ 1 units of d0, width trimmed for step linearity
XMS16_0 c16_0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC17_4 n17 c17_4 cap_cmim w=1.315u l=1.25u m=16 $ 16 units of d4, width trimmed for step linearity
XMS17_4 c17_4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps
XC18_4 n18 c18_4 cap_cmim w=1.315u l=1.25u m=16 $ 16 units of d4, width trimmed for step linearity
XMS18_4 c18_4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit keeps R*C under 5 ps

* PHASE SPLITTER
* The always-on transmission gate matches the inverter delay, and the cross-coupled
* pair pulls a1 and b1 into exact complements.
XMA1 a1 n20 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as a chain stage
XMA2 a1 n20 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as a chain stage
XMT1 n20 vdd b1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ sized so b1 lines up with a1 at tt
XMT2 n20 vss b1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized so b1 lines up with a1 at tt
XMX1 a1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half strength, aligns without fighting the drivers
XMX2 a1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half strength, aligns without fighting the drivers
XMX3 b1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half strength, aligns without fighting the drivers
XMX4 b1 a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half strength, aligns without fighting the drivers

* SKEW TRIM
* Each side runs through three RC sections with an inverter between them. A single node
* holding all 31 units would need a time constant near a third of a nanosecond at the slow
* corners and would not settle within a half period. The even side carries the mid-code
* load of the odd side with the same off units, so code 16 gives no skew at every corner.
XRA1 a1 ae1 vss rppd w=0.5u l=2.9u b=0 m=1 $ about 1.5 kohm, steadies the step over PVT against the driver's own resistance
XCA1_ON ae1 ca1_on cap_cmim w=0.64u l=0.64u m=16 $ mid-code load, matches s4
XMSA1_ON ca1_on vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always on, matches the s4 switches
XCA1_OFF ae1 ca1_off cap_cmim w=0.64u l=0.64u m=15 $ off units matching s3 to s0
XMSA1_OFF ca1_off vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=15 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always off, matches the s3 to s0 switches
XRB1 b1 be1 vss rppd w=0.5u l=2.9u b=0 m=1 $ same as XRA1
XCB1_0 be1 cb1_0 cap_cmim w=0.64u l=0.64u m=1 $ 1 unit of s0, three sections give about 7 ps a unit at slow
XMSB1_0 cb1_0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB1_1 be1 cb1_1 cap_cmim w=0.64u l=0.64u m=2 $ 2 units of s1, three sections give about 7 ps a unit at slow
XMSB1_1 cb1_1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB1_2 be1 cb1_2 cap_cmim w=0.64u l=0.64u m=4 $ 4 units of s2, three sections give about 7 ps a unit at slow
XMSB1_2 cb1_2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB1_3 be1 cb1_3 cap_cmim w=0.64u l=0.64u m=8 $ 8 units of s3, three sections give about 7 ps a unit at slow
XMSB1_3 cb1_3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB1_4 be1 cb1_4 cap_cmim w=0.64u l=0.64u m=16 $ 16 units of s4, three sections give about 7 ps a unit at slow
XMSB1_4 cb1_4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XMAI1N ai1 ae1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as a chain stage
XMAI1P ai1 ae1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as a chain stage
XMBI1N bi1 be1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as XMAI1N
XMBI1P bi1 be1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as XMAI1P

XRA2 ai1 ae2 vss rppd w=0.5u l=2.9u b=0 m=1 $ about 1.5 kohm, steadies the step over PVT against the driver's own resistance
XCA2_ON ae2 ca2_on cap_cmim w=0.64u l=0.64u m=16 $ mid-code load, matches s4
XMSA2_ON ca2_on vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always on, matches the s4 switches
XCA2_OFF ae2 ca2_off cap_cmim w=0.64u l=0.64u m=15 $ off units matching s3 to s0
XMSA2_OFF ca2_off vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=15 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always off, matches the s3 to s0 switches
XRB2 bi1 be2 vss rppd w=0.5u l=2.9u b=0 m=1 $ same as XRA2
XCB2_0 be2 cb2_0 cap_cmim w=0.64u l=0.64u m=1 $ 1 unit of s0, three sections give about 7 ps a unit at slow
XMSB2_0 cb2_0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB2_1 be2 cb2_1 cap_cmim w=0.64u l=0.64u m=2 $ 2 units of s1, three sections give about 7 ps a unit at slow
XMSB2_1 cb2_1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB2_2 be2 cb2_2 cap_cmim w=0.64u l=0.64u m=4 $ 4 units of s2, three sections give about 7 ps a unit at slow
XMSB2_2 cb2_2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB2_3 be2 cb2_3 cap_cmim w=0.64u l=0.64u m=8 $ 8 units of s3, three sections give about 7 ps a unit at slow
XMSB2_3 cb2_3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB2_4 be2 cb2_4 cap_cmim w=0.64u l=0.64u m=16 $ 16 units of s4, three sections give about 7 ps a unit at slow
XMSB2_4 cb2_4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XMAI2N ai2 ae2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as a chain stage
XMAI2P ai2 ae2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as a chain stage
XMBI2N bi2 be2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as XMAI2N
XMBI2P bi2 be2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as XMAI2P

XRA3 ai2 ae3 vss rppd w=0.5u l=2.9u b=0 m=1 $ about 1.5 kohm, steadies the step over PVT against the driver's own resistance
XCA3_ON ae3 ca3_on cap_cmim w=0.64u l=0.64u m=16 $ mid-code load, matches s4
XMSA3_ON ca3_on vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always on, matches the s4 switches
XCA3_OFF ae3 ca3_off cap_cmim w=0.64u l=0.64u m=15 $ off units matching s3 to s0
XMSA3_OFF ca3_off vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=15 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always off, matches the s3 to s0 switches
XRB3 bi2 be3 vss rppd w=0.5u l=2.9u b=0 m=1 $ same as XRA3
XCB3_0 be3 cb3_0 cap_cmim w=0.64u l=0.64u m=1 $ 1 unit of s0, three sections give about 7 ps a unit at slow
XMSB3_0 cb3_0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB3_1 be3 cb3_1 cap_cmim w=0.64u l=0.64u m=2 $ 2 units of s1, three sections give about 7 ps a unit at slow
XMSB3_1 cb3_1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB3_2 be3 cb3_2 cap_cmim w=0.64u l=0.64u m=4 $ 4 units of s2, three sections give about 7 ps a unit at slow
XMSB3_2 cb3_2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB3_3 be3 cb3_3 cap_cmim w=0.64u l=0.64u m=8 $ 8 units of s3, three sections give about 7 ps a unit at slow
XMSB3_3 cb3_3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit
XCB3_4 be3 cb3_4 cap_cmim w=0.64u l=0.64u m=16 $ 16 units of s4, three sections give about 7 ps a unit at slow
XMSB3_4 cb3_4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one 0.5u switch per unit

* OUTPUT DRIVERS
XME1 e1 ae3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ restores the RC edge
XME2 e1 ae3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores the RC edge
XME3 ck_even e1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives three slicer clocks and 20 fF of wire
XME4 ck_even e1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives three slicer clocks and 20 fF of wire
XMO1 o1 be3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as XME1
XMO2 o1 be3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as XME2
XMO3 ck_odd o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ same as XME3
XMO4 ck_odd o1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ same as XME4

* WIRE LOADS
XCW_n0 n0 vss cparasitic c=2f
XCW_n1 n1 vss cparasitic c=2f
XCW_n2 n2 vss cparasitic c=2f
XCW_n3 n3 vss cparasitic c=2f
XCW_n4 n4 vss cparasitic c=2f
XCW_n5 n5 vss cparasitic c=2f
XCW_n6 n6 vss cparasitic c=2f
XCW_n7 n7 vss cparasitic c=2f
XCW_n8 n8 vss cparasitic c=2f
XCW_n9 n9 vss cparasitic c=2f
XCW_n10 n10 vss cparasitic c=2f
XCW_n11 n11 vss cparasitic c=2f
XCW_n12 n12 vss cparasitic c=2f
XCW_n13 n13 vss cparasitic c=2f
XCW_n14 n14 vss cparasitic c=2f
XCW_n15 n15 vss cparasitic c=2f
XCW_n16 n16 vss cparasitic c=2f
XCW_n17 n17 vss cparasitic c=2f
XCW_n18 n18 vss cparasitic c=2f
XCW_n19 n19 vss cparasitic c=2f
XCW_n20 n20 vss cparasitic c=2f
XCW_a1 a1 vss cparasitic c=2f
XCW_b1 b1 vss cparasitic c=2f
XCW_ae1 ae1 vss cparasitic c=2f
XCW_be1 be1 vss cparasitic c=2f
XCW_ae2 ae2 vss cparasitic c=2f
XCW_be2 be2 vss cparasitic c=2f
XCW_ae3 ae3 vss cparasitic c=2f
XCW_be3 be3 vss cparasitic c=2f
XCW_ai1 ai1 vss cparasitic c=2f
XCW_bi1 bi1 vss cparasitic c=2f
XCW_ai2 ai2 vss cparasitic c=2f
XCW_bi2 bi2 vss cparasitic c=2f
XCW_e1 e1 vss cparasitic c=2f
XCW_o1 o1 vss cparasitic c=2f
XCW_even ck_even vss cparasitic c=5f
XCW_odd ck_odd vss cparasitic c=5f
.ends dline
