* Rione-trim top level

.subckt rione vdd vss inp inn vrefp vrefn vcm ibias clk rst trim0 trim1 trim2 trim3 trim4 dp dn

* phases
xclock clk rst e eb o ob ep epb em emb op opb om omb ea oa eab oab epa ema opa oma stb r vdd vss clkgen

* first resonator
xres1 inp inn x1p x1n x2p x2n vcm vrefp vrefn ibias e eb o ob ep epb em emb op opb om omb ea
+ oa eab oab epa ema opa oma r ue ueb de deb ze uo uob do dob zo trim0 trim1 trim2 trim3 trim4 vdd vss res1

* second resonator
xres2 x1p x1n x2p x2n vcm vrefp vrefn ibias e eb o ob ep epb em emb op opb om omb ea oa epa ema
+ opa oma r ue ueb de deb ze uo uob do dob zo vdd vss res2

* quantizer and DAC decode
xquant x2p x2n vrefp vrefn stb e o r ue ueb de deb ze uo uob do dob zo dp dn vdd vss quant

* Wire estimates for the nets that cross between the blocks
cw_e e vss 15f
cw_eb eb vss 15f
cw_o o vss 15f
cw_ob ob vss 15f
cw_ep ep vss 15f
cw_epb epb vss 15f
cw_em em vss 15f
cw_emb emb vss 15f
cw_op op vss 15f
cw_opb opb vss 15f
cw_om om vss 15f
cw_omb omb vss 15f
cw_ea ea vss 15f
cw_oa oa vss 15f
cw_eab eab vss 15f
cw_oab oab vss 15f
cw_epa epa vss 15f
cw_ema ema vss 15f
cw_opa opa vss 15f
cw_oma oma vss 15f
cw_stb stb vss 15f
cw_r r vss 15f
cw_x1p x1p vss 15f
cw_x1n x1n vss 15f
cw_ue ue vss 20f
cw_ueb ueb vss 20f
cw_de de vss 20f
cw_deb deb vss 20f
cw_ze ze vss 20f
cw_uo uo vss 20f
cw_uob uob vss 20f
cw_do do vss 20f
cw_dob dob vss 20f
cw_zo zo vss 20f

.ends rione
