* A planted case for tests/bench.test: a chargepump whose one device names a model that
* does not exist, so that ngspice fails.
.subckt chargepump up dn ibias out vdd vss
Xbad out up vss vss no_such_model w=1u l=1u
.ends
