.subckt ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss

* RETIMING LATCHES
* Each latch is transparent for the two UIs before its mux window and closes as the window opens.

* d0, transparent while ck270 is high
* This latch is open when the gearbox launches, so d0 setup falls one for one with a later launch.
XMP0D lp0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS for balanced edges
XMP0C stored0 ck90 lp0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ outdrives the keeper NMOS fourfold at slow_cold
XMN0C stored0 ck270 ln0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ outdrives the keeper PMOS thirteenfold at slow_cold
XMN0D ln0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the gearbox output
XMP0I retimed0 stored0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one mux leg and the keeper
XMN0I retimed0 stored0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one mux leg and the keeper
XMP0K stored0 retimed0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow, so the input stage always wins
XMN0K stored0 retimed0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow, so the input stage always wins

* d1, transparent while ck0 is high
XMP1D lp1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMP1C stored1 ck180 lp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMN1C stored1 ck0 ln1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMN1D ln1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMP1I retimed1 stored1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMN1I retimed1 stored1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMP1K stored1 retimed1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as d0
XMN1K stored1 retimed1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as d0

* d2, transparent while ck90 is high
XMP2D lp2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMP2C stored2 ck270 lp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMN2C stored2 ck90 ln2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMN2D ln2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMP2I retimed2 stored2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMN2I retimed2 stored2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMP2K stored2 retimed2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as d0
XMN2K stored2 retimed2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as d0

* d3, transparent while ck180 is high
* This latch closes on the ck0 edge that launches the next word, so its hold rests on the gearbox clock-to-output delay.
XMP3D lp3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMP3C stored3 ck0 lp3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMN3C stored3 ck180 ln3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMN3D ln3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMP3I retimed3 stored3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as d0
XMN3I retimed3 stored3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as d0
XMP3K stored3 retimed3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as d0
XMN3K stored3 retimed3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as d0

* 4:1 MUX
* A leg conducts only while both of its phases are high (NMOS) and both complements are low (PMOS), so one leg drives qb in every UI.
* Keep the data gate next to qb, where it cuts off the idle half of the active leg. With the clocks next to qb, that half's
* inner nodes, left charged by an earlier word, are shared onto qb as the window opens and move the edge with the data.

* d0 in the ck0.ck90 window
XMP0M qb retimed0 mp0b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ small, since its gate couples latch edges into qb
XMP0W mp0b ck270 mp0a vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ opening phase, middle of a stack tapered towards the rail
XMP0E mp0a ck180 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ widest at the rail, where it loads no switching node
XMN0M qb retimed0 mn0b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small, since its gate couples latch edges into qb
XMN0W mn0b ck90 mn0a vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ opening phase, middle of a stack tapered towards the rail
XMN0E mn0a ck0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ widest at the rail, where it loads no switching node

* d1 in the ck90.ck180 window
XMP1M qb retimed1 mp1b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as d0
XMP1W mp1b ck0 mp1a vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as d0
XMP1E mp1a ck270 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as d0
XMN1M qb retimed1 mn1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as d0
XMN1W mn1b ck180 mn1a vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as d0
XMN1E mn1a ck90 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as d0

* d2 in the ck180.ck270 window
XMP2M qb retimed2 mp2b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as d0
XMP2W mp2b ck90 mp2a vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as d0
XMP2E mp2a ck0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as d0
XMN2M qb retimed2 mn2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as d0
XMN2W mn2b ck270 mn2a vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as d0
XMN2E mn2a ck180 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as d0

* d3 in the ck270.ck0 window
XMP3M qb retimed3 mp3b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as d0
XMP3W mp3b ck180 mp3a vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as d0
XMP3E mp3a ck90 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as d0
XMN3M qb retimed3 mn3b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as d0
XMN3W mn3b ck0 mn3a vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as d0
XMN3E mn3a ck270 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as d0

* OUTPUT
XMPQ q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 120 ps edges into 10 fF of predriver at slow_cold
XMNQ q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 120 ps edges into 10 fF of predriver at slow_cold

* WIRE LOADS
XCW0 stored0 vss cparasitic c=0.5f
XCW1 stored1 vss cparasitic c=0.5f
XCW2 stored2 vss cparasitic c=0.5f
XCW3 stored3 vss cparasitic c=0.5f
XCW4 retimed0 vss cparasitic c=1f
XCW5 retimed1 vss cparasitic c=1f
XCW6 retimed2 vss cparasitic c=1f
XCW7 retimed3 vss cparasitic c=1f
XCW8 qb vss cparasitic c=2f
XCW9 q vss cparasitic c=1f
.ends ser4
