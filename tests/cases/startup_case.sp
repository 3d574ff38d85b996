* Start-up bench on the IP's own netlists, filled in by tests/test_startup_case.py
{models}
.include {root}/spice/coil.spice
.include {cells}
.temp {temp}
.include {root}/benches/startup.sp
.param vdd={vdd} ramp=1u
.end
