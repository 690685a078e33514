* PLOVT $title
$models
$corner
$params
$supplies
VVSS VSS 0 0
$sources
$instances
$loads
$nodesets
.end
