* The project's stand-in for signoff's corner header (ff70, 70 C), for the tests of benches/run.tcl.
.lib cornerMOSlv.lib mos_ff
.temp 70
