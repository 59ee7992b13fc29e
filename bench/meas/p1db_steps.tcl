# The power steps of bench/p1db.sp, in one place for bench/meas/p1db_post.tcl and the datasheet
# (doc/ds_lib.tcl): the available input power of each step (dBm), the same in both states; the
# end of each step (ns), state 0 then state 4; state 4's held step (self-heating) and the run's
# end (ns).
namespace eval p1db {
    variable pins {-30 -12 -10 -8}
    variable ends {0 {5 10 15 20} 4 {29 34 59 64}}
    variable held {34 59}
    variable tend 64
}
