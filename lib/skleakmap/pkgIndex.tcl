# skleakmap: one namespace a part, each in its own file (architecture section 3).
package ifneeded skleakmap 0.1 [list apply {{dir} {
    foreach part {util rng fit kit netlist states deck ngspice pool output characterise liberty compare report estimator field variation fastform bitcell montecarlo levels macro block run cli} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
    package provide skleakmap 0.1
}} $dir]
