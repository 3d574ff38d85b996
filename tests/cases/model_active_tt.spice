* Deliberately active card for the transient test: the tt card as committed on 39b3b20, fitted before
* the fit bounded its shunt elements, with the LNA gate's conductance at -0.19 mS.
.model aquastep_active aquastep_model
+ idd=0.0132580297
+ lm1=1.4e-09
+ lm2=5.75e-10
+ cw_a1=2.5e-15
+ cw_s1=2.5e-15
+ cw_a2=2.5e-15
+ cw_s2=2.5e-15
+ tank_l=3e-09
+ feed_l=5e-09
+ lg=7.6e-09
+ ls=1e-09
+ gt1=0.00217305117
+ ct1=1.40882347e-12
+ gt2=0.00217283868
+ ct2=1.39372199e-12
+ gbr_lna=0.102572614
+ cbr_lna=2.0060045e-11
+ gbr_v1=0.102572614
+ cbr_v1=2.0060045e-11
+ gbr_d1=0.102572614
+ cbr_d1=9.842045e-12
+ gbr_v2=0.102572614
+ cbr_v2=9.842045e-12
+ gbr_d2=0.102572614
+ cbr_d2=2.8872045e-11
+ gbr_buf=0.102572614
+ cbr_buf=2.0060045e-11
+ rdamp=2.423572
+ cdamp=3.9284045e-11
+ c_rfin=3e-14
+ cin_lna=2.910845e-12
+ gg_lna=-0.000191819622
+ cg_lna=2.45336985e-14
+ cgs_lna=6.39058458e-13
+ cs_lna=2.38169774e-13
+ g_lna_out=0.000170543823
+ c_lna_out=8.90058015e-14
+ gm_lna_re=0.0353630885
+ gm_lna_im=-0.00639813301
+ trans_lna_re=-0.0367257754
+ trans_lna_im=0.00884660059
+ gm_buf_re=0.0246934069
+ gm_buf_im=-0.000308450156
+ cin_buf=3.224045e-12
+ gs_buf=-0.000175290815
+ cs_buf=1.67682453e-13
+ gl_buf=0.0189436512
+ cd_buf=3.76001998e-14
+ cout_buf=9.84204175e-12
+ c_rfout=2.99999914e-14
+ gload=1.13899452e-14
+ cload=2.5e-14
+ cgd1=2.84581925e-14
+ ca1=-2.01203909e-14
+ beta1=0.575532928
+ kappa1=0.979959799
+ rho1=0.0689708827
+ cc1=1.25830192e-12
+ cg1=1.07769648e-13
+ gg1=9.32326311e-05
+ g_out1=0.00194532789
+ c_out1=6.12857646e-14
+ g_out_unit1=8.6775196e-05
+ c_out_unit1=8.64296184e-17
+ gtop1=0.0311356258
+ ntop1=14
+ cs0_1=1.28794578e-14
+ csunit1=2.04354142e-15
+ gm1_re=0.026125264
+ gm1_im=-0.00228854746
+ etac1_re=0.990845313
+ etac1_im=-0.00608368549
+ etas1_re=0.999982781
+ etas1_im=-0.00586832074
+ cgd2=2.80471158e-14
+ ca2=1.16231802e-13
+ beta2=0.707703786
+ kappa2=1.10055977
+ rho2=0.0670774875
+ cc2=1.25859829e-12
+ cg2=1.08550713e-13
+ gg2=9.38773881e-05
+ g_out2=0.00010648368
+ c_out2=3.53644757e-14
+ g_out_unit2=2.99537266e-05
+ c_out_unit2=7.63360926e-18
+ gtop2=0.0240016847
+ ntop2=52
+ cs0_2=2.94216828e-14
+ csunit2=3.75640331e-16
+ gm2_re=0.0263073248
+ gm2_im=0.000211204292
+ etac2_re=0.900069769
+ etac2_im=0.0487287547
+ etas2_re=0.999955011
+ etas2_im=-0.00948555022
