* estimated wire loads, one subcircuit for each leaf, on the nets that leave it
* figures are route-length estimates for a 300 um x 250 um macro at about 0.1 fF/um to substrate

.subckt wl_dt_bias VSS PBIAS VCM
cpbias PBIAS VSS 25f
cvcm VCM VSS 40f
.ends

.subckt wl_dt_frontend VSS DEM5 DEM4 DEM3 DEM2 DEM1 DEM0 SWAP VE1 VE5
cdem5 DEM5 VSS 8f
cdem4 DEM4 VSS 8f
cdem3 DEM3 VSS 8f
cdem2 DEM2 VSS 8f
cdem1 DEM1 VSS 8f
cdem0 DEM0 VSS 8f
cswap SWAP VSS 10f
cve1 VE1 VSS 30f
cve5 VE5 VSS 30f
.ends

.subckt wl_dt_clkgen VSS CLK
cclk CLK VSS 10f
.ends

