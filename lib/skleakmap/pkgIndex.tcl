package ifneeded skleakmap 0.1 [list apply {{dir} {
    foreach part {util rng fit kit netlist states deck cache ngspice pool output characterise liberty compare report estimator field models statistics shift variation fastform bitcell montecarlo levels model grid block run
                  macro/survey macro/direct macro/form macro/insitu macro/model macro/a1 macro/liberty macro/regions macro/sigma cli} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
    package provide skleakmap 0.1
}} $dir]
