source [file join [file dirname [info script]] common.tcl]

test pool-1.1 {run: exit codes and output by job id, files written into the worker folder} -setup {
    set d [makeDirectory pool_run]
} -body {
    set jobs [list \
        [dict create id ok files {in.txt hello} argv {sh -c "cat @DIR@/in.txt"}] \
        [dict create id bad argv {sh -c "echo out; exit 3"}]]
    set r [pool::run $jobs 2 $d pool.test]
    list [dict get $r ok exit] [string trim [dict get $r ok output]] \
         [dict get $r bad exit] [string trim [dict get $r bad output]]
} -cleanup {
    removeDirectory pool_run
} -result {0 hello 3 out}

test pool-1.4 {run: standard error written in the middle of an output line lands after the output, whole} -setup {
    set d [makeDirectory pool_stderr]
} -body {
    set jobs [list [dict create id mix argv {sh -c "printf 'v = 1.5e'; echo 'Note: gmin stepping' >&2; printf '%s\\n' -12"}]]
    set r [pool::run $jobs 1 $d pool.test]
    set out [dict get $r mix output]
    list [lindex [split $out \n] 0] [string match "*the standard error stream of the run follows\nNote: gmin stepping*" $out] \
        [ngspice::parse $out 0 v pool.test]
} -cleanup {
    removeDirectory pool_stderr
} -result {{v = 1.5e-12} 1 {v 1.5e-12}}

test pool-1.2 {run: a job id given twice is refused} -setup {
    set d [makeDirectory pool_twice]
} -body {
    pool::run [list [dict create id a argv true] [dict create id a argv true]] 1 $d pool.test
} -cleanup {
    removeDirectory pool_twice
} -returnCodes error -errorCode SKLEAKMAP -result {pool: job id a given twice}

test pool-1.3 {run: no workers is refused} -body {
    pool::run [list [dict create id a argv true]] 0 /nonexistent pool.test
} -returnCodes error -errorCode SKLEAKMAP -result {pool: 0 workers}

test pool-2.1 {parallel_lines: one command a line, words quoted where the shell needs it} -body {
    pool::parallel_lines [list [dict create id c1 argv [ngspice::argv c1.sp]] \
        [dict create id c2 argv {echo "a b" it's}]] /run
} -result "env -C /run/c1 OMP_NUM_THREADS=1 ngspice -b c1.sp\necho 'a b' 'it'\\''s'"

test pool-3.1 {set_jobs: 1 is taken and bounds the workers; 0, -1 and a word are refused} -body {
    pool::set_jobs 1
    set one [pool::workers 1]
    set refused [lmap count {0 -1 two 1.5} {catch {pool::set_jobs $count} message; set message}]
    set pool::jobs ""
    list $one $refused
} -result {1 {{--jobs '0' is not a count of 1 or more} {--jobs '-1' is not a count of 1 or more} {--jobs 'two' is not a count of 1 or more} {--jobs '1.5' is not a count of 1 or more}}}

test pool-3.2 {stop: a running job is ended by its pid and counted} -body {
    set pool::state(pids,probe) [pid [set channel [open "|sleep 600" r]]]
    set ended [pool::stop]
    # the kill lands a little later: look again, by count
    for {set look 0} {$look < 1000} {incr look} {
        set pid_gone [expr {[output::start_ticks [pid $channel]] eq "" || [lindex [split [util::read_file /proc/[pid $channel]/stat] " "] 2] eq "Z"}]
        if {$pid_gone} break
        after 10
    }
    catch {close $channel}
    list $ended $pid_gone [array names pool::state pids,*]
} -result {1 1 {}}

cleanupTests
