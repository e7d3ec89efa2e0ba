* $title
.param vdd=$vdd vhold=$vhold$side_params
.lib cornerMOSlv.lib $section
.include sg13g2_stdcell.spice
.temp $temp
.options $options

* supplies and held inputs
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin $pin 0 {vhold}
$side_sources
* cell and swept output
X1 $ports $cell
Vout $output 0 0

.control
$control
.endc
.end
