# Records each transient bench's rate (design reviews R8, R12): runs the bench's deck as signoff
# last wrote it for a corner (typ, else fast, else slow), in a copy of its run folder under
# build/rates/BENCH (the run's own records stay as they are), with its transient cut to its first
# 2 ns and again to its first 4 ns (tone and clock running, maximum step as in the bench), on
# one ngspice thread, each with `rusage all`. The difference of the two is the rate past the
# operating point (time points and CPU seconds a simulated ns); with the deck's simulated ns it
# gives the whole run's CPU (the first 2 ns, operating point included, plus the rate over the
# rest), from which a bench's `minutes` key is sized (signoff/rovingbeam.toml).
#   tclsh bench/rates.tcl ?-run DIR? BENCH ...
# DIR: a signoff run folder (spec/BENCH/CORNER/run.sp and spice/.spiceinit, as `signoff run`
# leaves build/signoff/rovingbeam); without it, the folders of `signoff sim`
# (build/signoff/rovingbeam.sim.BENCH). A slice that prints no time points or CPU time fails.
set rundir ""
if {[lindex $argv 0] eq "-run"} { set rundir [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] == 0} { error "usage: tclsh bench/rates.tcl ?-run DIR? BENCH ..." }

# time value with an ngspice suffix (2n, 0.41p, 162n) in seconds
proc seconds {x} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $x -> num unit]} { error "rates: cannot read the time '$x'" }
    set scale [dict create "" 1 s 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set u [string tolower [string index $unit 0]]
    if {![dict exists $scale $u]} { error "rates: unknown unit in '$x'" }
    expr {$num * [dict get $scale $u]}
}

# runs the deck cut at stop (a time string) in dir, the copy of its run folder; returns {points cpu_s}
proc slice {dir init deck all step stop tmax tag} {
    set cut "\ntran $step $stop 0 $tmax\nrusage all\nquit"
    set f [open $dir/$tag.sp w]; puts $f [string map [list $all $cut] $deck]; close $f
    catch {exec sh -c "cd $dir && SPICE_USERINIT_DIR=$init PDK=ihp-sg13g2 ngspice -b $tag.sp > $tag.log 2>&1"}
    set f [open $dir/$tag.log r]; set log [read $f]; close $f
    set pts ""; set cpu ""
    regexp {Transient timepoints = (\d+)} $log -> pts
    regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> cpu
    if {$pts eq "" || $cpu eq ""} { error "rates: no time points or CPU time in $dir/$tag.log" }
    list $pts $cpu
}

foreach b $argv {
    set run ""
    foreach corner {typ fast slow} {
        if {$rundir ne ""} {
            set r $rundir/spec/$b/$corner/run.sp
            set init [file normalize $rundir/spice]
        } else {
            set r build/signoff/rovingbeam.sim.$b/spec/$b/$corner/run.sp
            set init [file normalize build/signoff/rovingbeam.sim.$b/spice]
        }
        if {[file readable $r]} { set run $r; break }
    }
    if {$run eq ""} { error "rates: no run of $b; run `signoff sim signoff/rovingbeam.toml $b --corner typ` first, or give -run DIR" }
    if {![file readable $init/.spiceinit]} { error "rates: no $init/.spiceinit" }
    set f [open $run r]; set deck [read $f]; close $f
    if {![regexp {\n\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $deck all step stop start tmax]} {
        error "rates: $b has no 'tran step stop start tmax' line"
    }
    # the slices run in a copy of the run folder under build/rates/: the deck's control block
    # deletes and rewrites the run's records (a first cut that ran them in place overwrote the
    # wake and func records of a CI run folder, doc/failures.rst); data files are not copied
    set src [file dirname $run]
    set dir [file normalize build/rates/$b]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -nocomplain -directory $src *] {
        if {[file type $f] eq "link" || ([file isfile $f] && [file size $f] < 1000000)} { file copy $f $dir }
    }
    lassign [slice $dir $init $deck $all $step 2n $tmax slice2] p2 c2
    lassign [slice $dir $init $deck $all $step 4n $tmax slice4] p4 c4
    set sim_ns [expr {[seconds $stop]*1e9}]
    set ppns [expr {($p4 - $p2)/2.0}]
    set cpns [expr {($c4 - $c2)/2.0}]
    set whole [expr {($c2 + $cpns*($sim_ns - 2.0))/60.0}]
    puts [format "%-10s %-5s %6.1f simulated ns; 2 to 4 ns: %6.0f points/ns, %6.2f CPU-s/ns; first 2 ns %7.1f CPU-s; whole run about %5.1f CPU-minutes" \
        $b $corner $sim_ns $ppns $cpns $c2 $whole]
}
