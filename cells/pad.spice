.subckt pad pad core vdd vss

* ESD
XD1 vdd pad vss diodevdd_2kv $ kit 2 kV pair, 53 fF together at 0.19 V
XD2 vdd pad vss diodevss_2kv

* BOND PAD
* The kit bond pad model is empty, so the pad metal is a wire load that brings the pad to 200 fF.
XCW1 pad vss cparasitic c=147f $ 200 fF less the diodes at the mid level
XR1 pad core vss rsil w=40u l=4u b=0 m=1 $ about 1 ohm for the strap to the driver, 0.25 mA/um at level 3
.ends pad
