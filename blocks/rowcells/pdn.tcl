# Power grid: met1 rails along the rows, met4/met5 straps, as platforms/sky130hd/pdn.tcl
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $rail_width -followpins
lassign $met4_strap w p o
add_pdn_stripe -grid grid -layer met4 -width $w -pitch $p -offset $o
lassign $met5_strap w p o
add_pdn_stripe -grid grid -layer met5 -width $w -pitch $p -offset $o
add_pdn_connect -grid grid -layers {met1 met4}   ;# pdngen builds the met1..met4 via stack
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
