* PLOVT $title
$models
$corner
$params
$supplies
VVSS VSS 0 0
$sources
$instances
$loads
* Gear integration: the trapezoidal rule rings in the supply current after every edge,
* which spoils leakage read from the current and the energy windows' end samples.
.option method=gear
.end
