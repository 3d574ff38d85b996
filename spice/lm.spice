* Compensation coils of VGA1 and VGA2, set once for the level above, the stage benches and the model fit
.param lm1=0.6n lm2=0.4n
