* ============================================================================
* lo_source.inc  2.400 GHz LO, 50 ohm a leg, 60 ps edges
* ============================================================================

* The LO is a 60 ps trapezoid built from its first three odd harmonics,
* which hold 99% of its power. A pulse source puts four breakpoints in every
* LO period, and the small steps after each one took a third of the run
* time while its IMD2 bins still moved by a factor of two between 20 and
* 10 ps steps. The sum has the same edges within 1 ps and no breakpoints.
.param flo      = 2.4e9
.param lo_amp   = 0.4
.param lo_edge  = 60p
.param lo_start = 0
.param lo_pi    = 3.14159265358979

* each odd harmonic of a trapezoid is 4A/(n pi) sinc(n pi f edge); the
* phases put the rising mid-edge of lo_p at lo_start + lo_edge/2
.param lo_a1  = {4*lo_amp/lo_pi*sin(lo_pi*flo*lo_edge)/(lo_pi*flo*lo_edge)}
.param lo_a3  = {4*lo_amp/(3*lo_pi)*sin(3*lo_pi*flo*lo_edge)/(3*lo_pi*flo*lo_edge)}
.param lo_a5  = {4*lo_amp/(5*lo_pi)*sin(5*lo_pi*flo*lo_edge)/(5*lo_pi*flo*lo_edge)}
.param lo_ph1 = {-180*flo*lo_edge}
.param lo_ph3 = {-540*flo*lo_edge}
.param lo_ph5 = {-900*flo*lo_edge}

Vlop1 lo_p1    0     sin(0 {lo_a1}  {flo}   {lo_start} 0 {lo_ph1})
Vlop3 lo_p3    lo_p1 sin(0 {lo_a3}  {3*flo} {lo_start} 0 {lo_ph3})
Vlop5 lo_src_p lo_p3 sin(0 {lo_a5}  {5*flo} {lo_start} 0 {lo_ph5})
Vlon1 lo_n1    0     sin(0 {-lo_a1} {flo}   {lo_start} 0 {lo_ph1})
Vlon3 lo_n3    lo_n1 sin(0 {-lo_a3} {3*flo} {lo_start} 0 {lo_ph3})
Vlon5 lo_src_n lo_n3 sin(0 {-lo_a5} {5*flo} {lo_start} 0 {lo_ph5})
Rlop  lo_src_p lo_p  50
Rlon  lo_src_n lo_n  50
