* Start-up bench on the IP's own netlists, filled in by tests/test_startup_case.py
.lib {models} tt
.include {root}/spice/coil.spice
.include {cells}
.temp 27
.include {root}/benches/startup.sp
.param vdd=1.8 ramp=1u
.end
