source $::env(DESIGN_DIR)/pin_access.tcl

# Antennas are repaired after global routing with diodes alone and against ratios 20 % under the
# kit's, because every violation left to the check after detailed routing sends the whole design
# through the detailed router once more (six minutes on the byte logic for four diodes). The
# detailed router does not keep the layer changes of a jumper.
if {[info commands ::stock_repair_antennas] eq ""} {
  rename ::repair_antennas ::stock_repair_antennas
  proc ::repair_antennas {args} { ::stock_repair_antennas -diode_only -ratio_margin 20 {*}$args }
}
