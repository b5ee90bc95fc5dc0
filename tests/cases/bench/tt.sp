* The project's stand-in for signoff's corner header (tt, 27 C), for the tests of benches/run.tcl.
.lib cornerMOSlv.lib mos_tt
.temp 27
