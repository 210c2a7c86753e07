# timeout cell over rows 2 to 4, so its VSS and VDD edges lie on the rails of the rows beside it
# moved by hand, as the macro placer has already placed and locked it
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set inst [$block findInst u_timeout]
$inst setPlacementStatus PLACED
$inst setOrient R0
$inst setLocation [expr {[$core xMin] + round(24.0 * $dbu)}] [expr {[$core yMin] + round(2 * 3.78 * $dbu)}]
$inst setPlacementStatus LOCKED
