* Modulator bench fixture
.param vcm={vdd/2}
.param cal=0

* supplies and bench references
vdd vdd 0 {vdd}
vrefp refp_s 0 {vcm+0.3}
rrefp refp_s vrefp 20
crefp vrefp 0 100p
vrefn refn_s 0 {vcm-0.3}
rrefn refn_s vrefn 20
crefn vrefn 0 100p
vcm cm_s 0 {vcm}
rcm cm_s vcm 20
ccm vcm 0 100p
vcal cal_s 0 {cal*vdd}
rcal cal_s cal 1k

xdut vdd 0 inp inn vcm vrefp vrefn clk en cal rst trim5 trim4 trim3 trim2 trim1 trim0 d clkd bg sdm_core
