* Modulator core
.subckt sdm_core VDD VSS INP INN VCM VREFP VREFN CLK EN CAL RST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D CLKD BG

* bias and trim
xbias VDD VSS EN IBOTA1 IBOTA2 IBREF BG bias
xtrimref VDD VSS EN VREFP VREFN IBREF IREF trimref
xtrimdac VDD VSS EN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOLDP FOLDN trimdac

* clock phases
xclock VDD VSS CLK D CAL P1 P1B P2 P2B P1D P1DB P1DIN P1DINB P1DCAL P1DCALB P2DP P2DPB P2DN P2DNB CLKD clockgen

* loop filter, each OTA's feedback plate and common-mode loop closed here
xint1 VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1DIN P1DINB P1DCAL P1DCALB P2DP P2DPB P2DN P2DNB RST
+ U1P U1N U1P U1N CM1 CM1 FOLDP FOLDN IBOTA1 integrator1
xint2 VDD VSS EN U1P U1N VCM VREFP VREFN P1 P1B P2 P2B P1D P1DB P2DP P2DPB P2DN P2DNB RST
+ U2P U2N U2P U2N CM2 CM2 IBOTA2 integrator2

* quantizer
xcomp VDD VSS U2P U2N P1 D DB comparator

* estimated wire loads between blocks
cwp1 P1 VSS 20f
cwp1b P1B VSS 20f
cwp2 P2 VSS 20f
cwp2b P2B VSS 20f
cwp1d P1D VSS 10f
cwp1db P1DB VSS 10f
cwp1din P1DIN VSS 15f
cwp1dinb P1DINB VSS 15f
cwp1dcal P1DCAL VSS 15f
cwp1dcalb P1DCALB VSS 15f
cwp2dp P2DP VSS 20f
cwp2dpb P2DPB VSS 20f
cwp2dn P2DN VSS 20f
cwp2dnb P2DNB VSS 20f
cwu1p U1P VSS 10f
cwu1n U1N VSS 10f
cwu2p U2P VSS 5f
cwu2n U2N VSS 5f
cwfoldp FOLDP VSS 5f
cwfoldn FOLDN VSS 5f
cwd D VSS 10f
.ends sdm_core
