# COPIES
# Each step starts from the previous one, so "both" is flipped sideways and
# upside down, and "upside" only upside down.
foreach cell $cells {
    load [file join $source_dir $cell]
    foreach {variant transform dx dy} {
        moved    {}         1.38um  0.68um
        sideways sideways   3um     1um
        both     upsidedown -5um    2um
        upside   sideways   0.46um  -7um
    } {
        select top cell
        select area
        if {$transform ne ""} {
            $transform
        }
        move $dx $dy
        file mkdir [file join $copy_dir $variant]
        save [file join $copy_dir $variant $cell]
    }
}
