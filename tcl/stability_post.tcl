# Phase margins of the three feedback loops from the stability bench's tables.

source [file join [file dirname [info script]] loopgain.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
foreach {loop name} {lna pm_lna_cm_deg tia pm_tia_deg cm pm_tia_cm_deg c1 pm_tia_c1_deg} {
    lassign [loopgain::from_table [file join $folder stability_$loop.dat]] crossing margin dc
    puts [format "%s = %.2f" $name $margin]
    puts [format "%s_crossing_hz = %.4g" $loop $crossing]
    puts [format "%s_dc_gain_db = %.2f" $loop $dc]
}
