* $title
.param vdd=$vdd vstart=$vstart vend=$vend tdelay=$tdelay tramp=$tramp$side_params
.lib cornerMOSlv.lib $section
.include sg13g2_stdcell.spice
.temp $temp
.options $options

* supplies and switching input
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin $pin 0 pwl(0 {vstart} {tdelay} {vstart} {tdelay+tramp} {vend})
$side_sources
* driver
X1 $ports $cell

* net from SPEF
$net
* receiving cells, each into its smallest table load
$receivers
.control
$control
.endc
.end
