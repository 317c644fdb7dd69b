.subckt strobe_rx in out bias vdd vss

* REFERENCE LOW-PASS
* One short section follows the pad mean within a few nanoseconds of the first strobe
* edge. Its 600 MHz ripple lags the pad by a quarter period, so it shifts both crossings
* by the same time and leaves the duty cycle alone.
XR1 in ref vss rppd w=0.5u l=3.8u b=0 m=1 $ about 2 kohm, light load on the 40 ohm pad
XC1 ref vss cap_cmim w=18.3u l=18.3u $ 0.5 pF, 1 ns settling
XCW6 ref vss cparasitic c=2f

* INPUT PAIR
* The pair bodies sit on the tail node to lower the threshold, because the input
* common mode is only 0.13 to 0.22 V and the tail needs headroom at ss, 1.14 V.
XMT tail bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=20 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twenty bias units, 200 uA
XM1 a in tail tail sg13_lv_pmos w=16u l=0.15u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide and short for gm at low overdrive
XM2 b ref tail tail sg13_lv_pmos w=16u l=0.15u ng=1 m=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ matches XM1
XM3 a a vss vss sg13_lv_nmos w=8u l=0.3u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ diode load, wide for a low gate voltage that keeps the pair out of triode at ss
XM4 b b vss vss sg13_lv_nmos w=8u l=0.3u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches XM3

* CURRENT COMPARATOR
* The node x sums the sunk copy of side b against the sourced copy of side a, so it
* trips where the pair is balanced and falls when the pad rises.
XM5 x b vss vss sg13_lv_nmos w=8u l=0.3u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1:1 mirror of XM4
XM7 c a vss vss sg13_lv_nmos w=8u l=0.3u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1:1 mirror of XM3
XM9 c c vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ diode, same width keeps its gate low enough for XM10
XM10 x c vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1:1 mirror of XM9
XCW1 c vss cparasitic c=2f
XCW2 x vss cparasitic c=2f

* SELF-BIASED INVERTER CHAIN
* Shorted replicas of the first inverter sit at its threshold. One holds the mean of x
* through XR2, which keeps both mirrors in saturation. The mirrors still leave x some
* 20 to 30 mV off the threshold, so x reaches the first inverter only through XC2, and
* the other replica, which carries no signal current, biases its input g through XR3.
XM17 vm vm vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ replica of XM11, stiff against the x current
XM18 vm vm vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ replica of XM12
XR2 x vm vss rppd w=0.5u l=6.7u b=0 m=1 $ about 3.5 kohm, keeps x within 0.15 V of the threshold so neither mirror leaves saturation
XM19 vg vg vss vss sg13_lv_nmos w=2.16u l=0.26u ng=1 m=1 ad=0.73p as=0.73p pd=5u ps=5u $ 8 % wider than XM11, which lowers vg to offset the slower rise of n1 at this length
XM20 vg vg vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ replica of XM12
XC2 x g cap_cmim w=11.6u l=11.6u $ 200 fF, eight times the inverter gate
XR3 g vg vss rhigh w=0.5u l=3.75u b=0 m=1 $ about 10 kohm, 2 ns with XC2, long against the 1.7 ns period
XCW8 g vss cparasitic c=1f
XM11 n1 g vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the minimum length, because length mismatch against XM19 set most of the duty spread at 0.13u
XM12 n1 g vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the NMOS for a mid-rail threshold
XM13 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of XM11's width, light load on n1
XM14 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for a mid-rail threshold
XM15 out n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the delay line input
XM16 out n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for a mid-rail threshold
XCW7 vm vss cparasitic c=2f
XCW9 vg vss cparasitic c=1f
XCW3 n1 vss cparasitic c=2f
XCW4 n2 vss cparasitic c=2f
XCW5 out vss cparasitic c=3f
.ends strobe_rx
