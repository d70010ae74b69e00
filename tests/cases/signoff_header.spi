* sign-off header, ss_cold corner, sample 3
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.option seed=1003
.temp -40
.param vdd=1.08
.param corner_res=wcs
