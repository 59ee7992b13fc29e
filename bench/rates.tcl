# Records each transient bench's rate (design review R8): runs the bench's deck, as signoff last
# wrote it for a corner (typ, else fast, else slow; make the run first with `signoff sim`),
# with its transient cut to the first 2 ns (RF tone and clock running, maximum step as in the
# bench), on one ngspice thread, and prints the time points and CPU seconds.
#   tclsh bench/rates.tcl BENCH ...
foreach b $argv {
    set run ""
    foreach corner {typ fast slow} {
        set r build/signoff/rovingbeam.sim.$b/spec/$b/$corner/run.sp
        if {[file readable $r]} { set run $r; break }
    }
    if {$run eq ""} { error "rates: no run of $b; run `signoff sim signoff/rovingbeam.toml $b --corner typ` first" }
    set f [open $run r]; set deck [read $f]; close $f
    if {![regexp {\n\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $deck all step stop start tmax]} { error "rates: $b has no 'tran step stop start tmax' line" }
    set slice "\ntran $step 2n 0 $tmax\nrusage all\nquit"
    set short [string map [list $all $slice] $deck]
    set dir [file dirname $run]
    set f [open $dir/slice.sp w]; puts $f $short; close $f
    # ngspice runs in the deck's run folder, for its includes
    # the start-up file (models, one thread) that signoff wrote for that run
    set init [file normalize build/signoff/rovingbeam.sim.$b/spice]
    if {![file readable $init/.spiceinit]} { error "rates: no $init/.spiceinit" }
    catch {exec sh -c "cd $dir && SPICE_USERINIT_DIR=$init PDK=ihp-sg13g2 ngspice -b slice.sp > slice.log 2>&1"}
    set f [open $dir/slice.log r]; set log [read $f]; close $f
    set pts ""; set cpu ""
    regexp {Transient timepoints = (\d+)} $log -> pts
    regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> cpu
    if {$pts eq "" || $cpu eq ""} { error "rates: $b: no time points or CPU time in $dir/slice.log" }
    puts [format "%-10s %-5s first 2 ns: %6s time points, %8s s CPU (operating point included)" $b $corner $pts $cpu]
}
