* deltatherm top level

.subckt deltatherm VDD VSS CLK RST_N START BS
+ CODE[20] CODE[19] CODE[18] CODE[17] CODE[16] CODE[15] CODE[14] CODE[13] CODE[12] CODE[11] CODE[10]
+ CODE[9] CODE[8] CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] BUSY DONE

* analog blocks
xbias VDD VSS PBIAS VCM dt_bias
xfrontend VDD VSS PBIAS DEM5 DEM4 DEM3 DEM2 DEM1 DEM0 SWAP VE1 VE5 dt_frontend
xloopfilter VDD VSS VCM VE1 VE5 PA PAE PB PBE SELP SELN DITHER FRST V2P V2N dt_loopfilter
xchopper VDD VSS CHOP V2P V2N CINP CINN dt_chopper
xpreamp VDD VSS PBIAS CINP CINN EQ OUTP OUTN dt_preamp
xlatch VDD VSS OUTP OUTN STROBE Q QB dt_latch
xclkgen VDD VSS CLK PA PAE PB PBE STROBE EQ dt_clkgen

* loop logic
xlogic VDD VSS CLK RST_N START Q SELP SELN DEM5 DEM4 DEM3 DEM2 DEM1 DEM0 SWAP DITHER FRST BS
+ CODE[20] CODE[19] CODE[18] CODE[17] CODE[16] CODE[15] CODE[14] CODE[13] CODE[12] CODE[11] CODE[10]
+ CODE[9] CODE[8] CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] BUSY DONE CHOP
+ dt_logic_analog

* wire loads
xwl_bias VSS PBIAS VCM wl_dt_bias
xwl_frontend VSS DEM5 DEM4 DEM3 DEM2 DEM1 DEM0 SWAP VE1 VE5 wl_dt_frontend
xwl_clkgen VSS CLK wl_dt_clkgen
.ends
