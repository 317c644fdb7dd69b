source $::env(DESIGN_DIR)/pin_access.tcl

# Antennas are repaired after global routing against ratios 20 % under the kit's, because every
# violation left to the check after detailed routing sends the whole design through the detailed
# router once more (six minutes on the byte logic for five diodes).
if {[info commands ::stock_repair_antennas] eq ""} {
  rename ::repair_antennas ::stock_repair_antennas
  proc ::repair_antennas {args} { ::stock_repair_antennas -ratio_margin 20 {*}$args }
}
