* PLOVT $title
$models
$corner
$params
VVDD VDD 0 {vdd}
VVSS VSS 0 0
$sources
$instances
$loads
.end
