* The project's stand-in for signoff's corner header (ss0, 0 C), for the tests of benches/run.tcl.
.lib cornerMOSlv.lib mos_ss
.temp 0
