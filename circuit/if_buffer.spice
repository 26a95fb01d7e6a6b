* ============================================================================
* if_buffer.spice  Native source followers driving the IF outputs
* ============================================================================

.subckt if_buffer out_p out_n ibias if_p if_n vdd vss

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Drains take the outer strips so that the output node carries the smaller
* junction (12 inner source strips against 13 outer drain strips).

xfollow_p  vdd out_p if_p vss  sky130_fd_pr__nfet_03v3_nvt  w=240  l=0.5  nf=24
+ ad=37.7  as=34.8  pd=267.54  ps=246.96  $ shortest native L, gds/gm sets the gain; 240 um keeps 0.85 with low resistors
xfollow_n  vdd out_n if_n vss  sky130_fd_pr__nfet_03v3_nvt  w=240  l=0.5  nf=24
+ ad=37.7  as=34.8  pd=267.54  ps=246.96  $ as xfollow_p

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------

xsink_p  if_p ibias vss vss  sky130_fd_pr__nfet_01v8  w=10  l=1  nf=2
+ ad=1.45  as=2.9  pd=10.58  ps=21.16  $ 2.5x the w=4 l=1 ibias diode, 125 uA, the 10 kohm load takes the rest of 0.25 mA
xsink_n  if_n ibias vss vss  sky130_fd_pr__nfet_01v8  w=10  l=1  nf=2
+ ad=1.45  as=2.9  pd=10.58  ps=21.16  $ as xsink_p

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

cwire_p  if_p  vss  10f  $ wiring estimate, output route to the filter input
cwire_n  if_n  vss  10f  $ wiring estimate, output route to the filter input

.ends if_buffer
