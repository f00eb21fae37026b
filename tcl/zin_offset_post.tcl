# Figures of the zin_offset bench from its table (run after each deck run, in the bench's folder).

source [file join [file dirname [info script]] tones.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [tones::read_table [file join $folder zin_offset.dat]]
set flo [tones::read_parameter [file join $folder zin_offset.par] flo]
set offsets {-300 -240 -200 -150 -100 -60 -40 -20 -10 5 15 25 45 65 105 155 205 255 305}

foreach offset $offsets {
    set label [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
    foreach side {p n} {
        set zin [tones::single_ended $table $side [expr {$flo + $offset * 1e6}] 300e-9 500e-9]
        puts [format "zin_%s_%s_ohm = %.3f" $side $label [tones::magnitude $zin]]
    }
}
