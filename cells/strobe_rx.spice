.subckt strobe_rx in out bias vdd vss

* REFERENCE LOW-PASS
* Two sections average the pad to its mid level. Settling and ripple pull against each
* other here, and the values below settle to 5 mV in about 12 ns at tt.
XR1 in mid vss rppd w=0.5u l=2.8u b=0 m=1 $ about 1.5 kohm, light load on the 40 ohm pad
XC1 mid vss cap_cmim w=25.8u l=25.8u $ 1 pF, first ripple pole near 100 MHz
XR2 mid ref vss rppd w=0.5u l=13.5u b=0 m=1 $ about 7 kohm, isolates the two sections
XC2 ref vss cap_cmim w=12.9u l=12.9u $ 250 fF, swamps the input gate kickback
XCW6 ref vss cparasitic c=2f

* INPUT PAIR
* The pair bodies sit on the tail node to lower the threshold, because the input
* common mode is only 0.18 V and the tail needs headroom at ss, 1.14 V.
XMT tail bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ten bias units, 200 uA
XM1 a in tail tail sg13_lv_pmos w=16u l=0.15u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide and short for gm at low overdrive
XM2 b ref tail tail sg13_lv_pmos w=16u l=0.15u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ matches XM1
XM3 a a vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ diode load, low swing keeps kickback small
XM4 b b vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches XM3

* CURRENT COMPARATORS
* Each leg compares a mirrored half of the pair current with five bias units, exactly
* half the tail, so both legs trip at the balance point and track the bias over PVT.
XM5 xa a vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1:1 mirror of XM3
XM6 xa bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ five bias units, half the tail
XM7 xb b vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1:1 mirror of XM4
XM8 xb bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XM6
XCW1 xa vss cparasitic c=2f
XCW2 xb vss cparasitic c=2f

* COMPLEMENTARY OUTPUTS
* The half-strength cross-coupled pair averages the slow and fast edges of the two
* legs, which keeps the duty cycle near 50 %.
XM11 out xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the delay line input
XM12 out xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for a mid-rail threshold
XM13 outb xa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XM11
XM14 outb xa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches XM12
XM15 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half strength
XM16 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half strength
XM17 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half strength
XM18 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half strength
XCW4 outb vss cparasitic c=2f
XCW5 out vss cparasitic c=3f
.ends strobe_rx
