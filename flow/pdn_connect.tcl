# global_connect skips dont_touch instances, which would leave the kept cells' supply
# pins off VDD and VSS, so they are released for one more global_connect
set kept_cells {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
        lappend kept_cells $inst
        $inst setDoNotTouch 0
    }
}

global_connect

foreach inst $kept_cells {
    $inst setDoNotTouch 1
}
