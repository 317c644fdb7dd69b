.subckt refdac c0 c1 c2 c3 c4 c5 c6 refp refn vcm vdd vss
* Each output has its own chain of shorted binary blocks between a shared feed
* resistor and a shared sink. The switches leave code units below refp and 128 - code units below
* refn, so offset binary needs no sign swap. A single string with a sign swap
* reaches only 63 steps of magnitude, one short of code 0.

* CODE INVERTERS
XMN0 c0b c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP0 c0b c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates
XMN1 c1b c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP1 c1b c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates
XMN2 c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP2 c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates
XMN3 c3b c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP3 c3b c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates
XMN4 c4b c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP4 c4b c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates
XMN5 c5b c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP5 c5b c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates
XMN6 c6b c6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, static gates
XMP6 c6b c6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, static gates

* FEED
XRTOP vdd top vss rppd w=1u l=142.5u b=0 m=1 $ 22 uA, 20 uA into both chains and 2 uA into the midpoint divider
XMBOT bottom sink vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 22 uA with 0.1 to 0.25 V across it, gate near 0.5 V

* CENTRING LOOP
* The chains' centre follows the CTLE's common mode, so the slicer's reference pair works at the
* same gate voltage as its signal pair and the two pairs' gm stay equal across corners.
XRMA top mid vss rppd w=1u l=192u b=0 m=1 $ 50 kohm, midpoint of top and bottom is the centre of every code
XRMB mid bottom vss rppd w=1u l=192u b=0 m=1 $ matches XRMA
XRTAIL vdd ota_tail vss rhigh w=1u l=59u b=0 m=1 $ about 80 kohm, 5 uA tail at typical
XMOA ota_mirror mid ota_tail vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ long pair, centre within 8 mV of vcm with mismatch
XMOB sink vcm ota_tail vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches XMOA
XMOC ota_mirror ota_mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long mirror for gain and matching
XMOD sink ota_mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XMOC
XCH sink vss cap_cmim w=18u l=18u $ 0.49 pF dominant pole, a 20 mV step of vcm settles with one overshoot

* The blocks below the MSB are lengthened by 9 to 18 ohm, the residue of their
* closed switches at typical measured against the MSB block, so the weights
* stay binary with the switches in place.

* REFP CHAIN
XRPL6 pl1 bottom vss rppd w=5u l=191.74u b=0 m=1 $ 64 units, no residue added
XMPL6 pl1 c6b bottom vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPL5 pl2 pl1 vss rppd w=5u l=95.915u b=0 m=1 $ 32 units plus residue
XMPL5 pl2 c5b pl1 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPL4 pl3 pl2 vss rppd w=5u l=48.01u b=0 m=1 $ 16 units plus residue
XMPL4 pl3 c4b pl2 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPL3 pl4 pl3 vss rppd w=5u l=24.055u b=0 m=1 $ 8 units plus residue
XMPL3 pl4 c3b pl3 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPL2 pl5 pl4 vss rppd w=5u l=12.08u b=0 m=1 $ 4 units plus residue
XMPL2 pl5 c2b pl4 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPL1 pl6 pl5 vss rppd w=5u l=6.08u b=0 m=1 $ 2 units plus residue
XMPL1 pl6 c1b pl5 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPL0 refp pl6 vss rppd w=5u l=3.065u b=0 m=1 $ 1 unit plus residue
XMPL0 refp c0b pl6 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH0 ph1 refp vss rppd w=5u l=3.065u b=0 m=1 $ 1 unit plus residue
XMPH0 ph1 c0 refp vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH1 ph2 ph1 vss rppd w=5u l=6.08u b=0 m=1 $ 2 units plus residue
XMPH1 ph2 c1 ph1 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH2 ph3 ph2 vss rppd w=5u l=12.08u b=0 m=1 $ 4 units plus residue
XMPH2 ph3 c2 ph2 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH3 ph4 ph3 vss rppd w=5u l=24.055u b=0 m=1 $ 8 units plus residue
XMPH3 ph4 c3 ph3 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH4 ph5 ph4 vss rppd w=5u l=48.01u b=0 m=1 $ 16 units plus residue
XMPH4 ph5 c4 ph4 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH5 ph6 ph5 vss rppd w=5u l=95.915u b=0 m=1 $ 32 units plus residue
XMPH5 ph6 c5 ph5 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPH6 pu ph6 vss rppd w=5u l=191.74u b=0 m=1 $ 64 units, no residue added
XMPH6 pu c6 ph6 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRPU top pu vss rppd w=5u l=2.73u b=0 m=1 $ one unit, keeps both chains equal

* REFN CHAIN
XRNU nu bottom vss rppd w=5u l=2.73u b=0 m=1 $ one unit, puts code 64 at zero
XRNL6 nl1 nu vss rppd w=5u l=191.74u b=0 m=1 $ 64 units, no residue added
XMNL6 nl1 c6 nu vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNL5 nl2 nl1 vss rppd w=5u l=95.915u b=0 m=1 $ 32 units plus residue
XMNL5 nl2 c5 nl1 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNL4 nl3 nl2 vss rppd w=5u l=48.01u b=0 m=1 $ 16 units plus residue
XMNL4 nl3 c4 nl2 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNL3 nl4 nl3 vss rppd w=5u l=24.055u b=0 m=1 $ 8 units plus residue
XMNL3 nl4 c3 nl3 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNL2 nl5 nl4 vss rppd w=5u l=12.08u b=0 m=1 $ 4 units plus residue
XMNL2 nl5 c2 nl4 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNL1 nl6 nl5 vss rppd w=5u l=6.08u b=0 m=1 $ 2 units plus residue
XMNL1 nl6 c1 nl5 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNL0 refn nl6 vss rppd w=5u l=3.065u b=0 m=1 $ 1 unit plus residue
XMNL0 refn c0 nl6 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH0 nh1 refn vss rppd w=5u l=3.065u b=0 m=1 $ 1 unit plus residue
XMNH0 nh1 c0b refn vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH1 nh2 nh1 vss rppd w=5u l=6.08u b=0 m=1 $ 2 units plus residue
XMNH1 nh2 c1b nh1 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH2 nh3 nh2 vss rppd w=5u l=12.08u b=0 m=1 $ 4 units plus residue
XMNH2 nh3 c2b nh2 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH3 nh4 nh3 vss rppd w=5u l=24.055u b=0 m=1 $ 8 units plus residue
XMNH3 nh4 c3b nh3 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH4 nh5 nh4 vss rppd w=5u l=48.01u b=0 m=1 $ 16 units plus residue
XMNH4 nh5 c4b nh4 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH5 nh6 nh5 vss rppd w=5u l=95.915u b=0 m=1 $ 32 units plus residue
XMNH5 nh6 c5b nh5 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner
XRNH6 top nh6 vss rppd w=5u l=191.74u b=0 m=1 $ 64 units, no residue added
XMNH6 top c6b nh6 vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u $ worst step under 3.5 mV at every corner

* DECOUPLING
XCP refp vss cap_cmim w=45u l=45u $ 3.0 pF keeps a 5 fC kick under 2 mV
XCN refn vss cap_cmim w=45u l=45u $ 3.0 pF keeps a 5 fC kick under 2 mV

* WIRE LOADS
XCWP refp vss cparasitic c=10f $ route to two slicers
XCWN refn vss cparasitic c=10f $ route to two slicers
XCWT top vss cparasitic c=2f $ estimated routing
XCWB bottom vss cparasitic c=2f $ estimated routing
XCWM mid vss cparasitic c=2f $ estimated routing
XCWV vcm vss cparasitic c=10f $ route from the CTLE's tap
XCWH sink vss cparasitic c=2f $ estimated routing
XCW0 c0b vss cparasitic c=2f $ estimated routing
XCW1 c1b vss cparasitic c=2f $ estimated routing
XCW2 c2b vss cparasitic c=2f $ estimated routing
XCW3 c3b vss cparasitic c=2f $ estimated routing
XCW4 c4b vss cparasitic c=2f $ estimated routing
XCW5 c5b vss cparasitic c=2f $ estimated routing
XCW6 c6b vss cparasitic c=2f $ estimated routing
.ends refdac
