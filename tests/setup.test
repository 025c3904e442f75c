source [file join [file dirname [info script]] common.tcl]

namespace eval ::t_setup {
    variable setup [file normalize [file join $::skl::tests .. bin setup]]
    variable sh [auto_execok sh]

    # A folder of stubs for apt-get and sudo that record their words in
    # calls.txt and install nothing, placed first on PATH; the rest of PATH
    # is the test's own, so the tools setup checks are found as usual.
    proc stubs {name} {
        set bin [makeDirectory $name]
        file delete -force $bin
        file mkdir $bin
        set calls [file join $bin calls.txt]
        util::write_file [file join $bin apt-get] "#!/bin/sh\necho \"apt-get \$*\" >> [list $calls]\n"
        util::write_file [file join $bin sudo] "#!/bin/sh\necho \"sudo \$*\" >> [list $calls]\nexec \"\$@\"\n"
        foreach stub {apt-get sudo} {
            file attributes [file join $bin $stub] -permissions 0755
        }
        return $bin
    }

    # A folder holding links to the named tools of the test's PATH only.
    proc tools {name args} {
        set bin [makeDirectory $name]
        file delete -force $bin
        file mkdir $bin
        foreach tool $args {
            exec ln -s [auto_execok $tool] [file join $bin $tool]
        }
        return $bin
    }

    # Runs bin/setup with PATH and other settings changed; returns
    # {exit stdout stderr calls}.
    proc run {bin env_changes args} {
        variable setup
        variable sh
        set err [file join $bin stderr.txt]
        set code [catch {exec env {*}$env_changes $sh $setup {*}$args 2> $err} out options]
        set exit 0
        if {$code} {
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                error "bin/setup did not run: $out"
            }
            set exit [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $out {} out
        }
        set calls [file join $bin calls.txt]
        return [list $exit $out [string trim [util::read_file $err]] \
            [expr {[file exists $calls] ? [string trim [util::read_file $calls]] : ""}]]
    }
}

test setup-1.1 {check: the made-up package nokitpkg is reported missing; --dry-run names it and calls no apt-get} -body {
    set bin [::t_setup::stubs setup_dry]
    ::t_setup::run $bin [list PATH=$bin:$::env(PATH)] --dry-run nokitpkg=nokitpkg
} -match glob -result {1 {setup: Tcl package nokitpkg is missing (Debian package nokitpkg)
setup: would install: nokitpkg} * {}}

test setup-1.2 {install: a missing package goes to apt-get update and apt-get install; one still missing after is named, exit 1} -body {
    set bin [::t_setup::stubs setup_install]
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH)] nokitpkg=nokitpkg] code out err calls
    list $code [lsearch -all -inline -not [split $calls \n] {sudo *}] \
        [expr {[lsearch [split $err \n] "setup: Tcl package nokitpkg is still missing after apt-get install nokitpkg"] >= 0}]
} -result {1 {{apt-get update} {apt-get install -y nokitpkg}} 1}

test setup-1.3 {check: a package that is present (tcltest, Debian tcl) leaves nothing to install and calls no apt-get} -body {
    set bin [::t_setup::stubs setup_present]
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH)] tcltest=tcl] code out err calls
    list [lindex [split $out \n] 0] $calls
} -result {{setup: nothing to install} {}}

test setup-1.4 {check: the project's own list on this machine, in a dry run} -body {
    set bin [::t_setup::stubs setup_own]
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH)] --dry-run] code out err calls
    list $code [lindex [split $out \n] 0] $calls $err
} -result {0 {setup: nothing to install} {} {}}

test setup-1.5 {tools: each tool setup cannot install is named with how to get it, and setup exits 1} -body {
    set bin [::t_setup::tools setup_bare tclsh id grep cut mktemp rm]
    set pdk [file join [::tcltest::temporaryDirectory] no_such_folder]
    lassign [::t_setup::run $bin [list PATH=$bin PDK_ROOT=$pdk PYTHON_EXE=] tcltest=tcl] code out err calls
    set lines [split $err \n]
    list $code [llength $lines] \
        [string match "setup: ngspice is not on PATH: build ngspice 45 *" [lindex $lines 0]] \
        [string match "setup: no sky130A kit under PDK_ROOT=$pdk *: install sky130A with open_pdks*" [lindex $lines 1]] \
        [string match "setup: yosys is not on PATH: install Yosys *" [lindex $lines 2]] \
        [string match "setup: sta (OpenSTA) is not on PATH: build OpenSTA *" [lindex $lines 3]] \
        [string match "setup: signoff is not on PATH: *" [lindex $lines 4]] \
        [string match "setup: sha256sum is not on PATH: install Debian's coreutils" [lindex $lines 5]] \
        [string match "setup: python3 (PYTHON_EXE, else python3) is not on PATH: install python3 and the KLayout Python module*" [lindex $lines 6]]
} -result {1 7 1 1 1 1 1 1 1}

test setup-1.8 {tools: a Python that cannot import klayout.db is named, and setup exits 1; one that can passes the check} -body {
    set bin [::t_setup::stubs setup_python]
    set stub [file join $bin python_without_klayout]
    util::write_file $stub "#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\" >&2\nexit 1\n"
    file attributes $stub -permissions 0755
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH) PYTHON_EXE=$stub] tcltest=tcl] code out err calls
    set good [::t_setup::run $bin [list PATH=$bin:$::env(PATH) PYTHON_EXE=python3] tcltest=tcl]
    list $code [string match "setup: $stub cannot import klayout.db: install the KLayout Python module*" $err] \
        [lindex $good 0] [string match "*python3 with klayout" [lindex $good 1]]
} -result {1 1 0 1}

test setup-1.6 {usage: an unknown word and a malformed package pair exit 2, naming them} -body {
    set bin [::t_setup::stubs setup_usage]
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH)] --install-all] one_code - one
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH)] {x;y=z}] two_code - two
    list $one_code $one $two_code $two
} -result {2 {setup: unknown word '--install-all'; usage: bin/setup [--dry-run] [PACKAGE=DEBIAN ...]} 2 {setup: 'x;y=z' is not PACKAGE=DEBIAN}}

test setup-1.7 {install: a package whose Debian package is installed but that still fails to load is reinstalled} -body {
    set bin [::t_setup::stubs setup_reinstall]
    util::write_file [file join $bin dpkg] "#!/bin/sh\necho \"dpkg \$*\" >> [list [file join $bin calls.txt]]\nexit 0\n"
    file attributes [file join $bin dpkg] -permissions 0755
    lassign [::t_setup::run $bin [list PATH=$bin:$::env(PATH)] nokitpkg=nokitpkg] code out err calls
    list $code [lsearch -all -inline -not [split $calls \n] {sudo *}] \
        [expr {[lsearch [split $out \n] "setup: reinstalling nokitpkg, which is installed without Tcl package nokitpkg"] >= 0}]
} -result {1 {{apt-get update} {apt-get install -y nokitpkg} {dpkg -s nokitpkg} {apt-get install -y --reinstall nokitpkg}} 1}

cleanupTests
