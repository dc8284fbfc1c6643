* multiplying stage: two flip-around banks around one folded-cascode ota
.include ota.spice
.include cmfb.spice
.include capbank.spice
.include tgate.spice

.subckt mdac vinp vinn vrefp vrefn vcm outp outn fbp fbn ibias pd
+ a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
+ b_top b_amp b_sout b_fout b_dacp b_dacn b_clr
+ ota_rst phi1 phi2 vdd vss

* amplifier and common-mode loop
xota xinp xinn outp outn cmfb cmref ibias pd vdd vss ota
xcmfb fbp fbn vcm cmref cmfb phi1 phi2 pd vdd vss cmfb

* ota reset: outputs shorted, inputs on the top-plate voltage (vrefp)
xrst_o fbp fbn ota_rst vdd vss tgate
xrst_p xinp vrefp ota_rst vdd vss tgate
xrst_n xinn vrefp ota_rst vdd vss tgate

* bank a
xbank_a atp asp afp atn asn afn vss capbank
xa_top_p atp vrefp a_top vdd vss tgate
xa_top_n atn vrefp a_top vdd vss tgate
xa_amp_p atp xinn a_amp vdd vss tgate
xa_amp_n atn xinp a_amp vdd vss tgate
xa_ins_p asp vinp a_in vdd vss tgate
xa_inf_p afp vinp a_in vdd vss tgate
xa_ins_n asn vinn a_in vdd vss tgate
xa_inf_n afn vinn a_in vdd vss tgate
xa_sout_p asp fbp a_sout vdd vss tgate
xa_sout_n asn fbn a_sout vdd vss tgate
xa_fout_p afp fbp a_fout vdd vss tgate
xa_fout_n afn fbn a_fout vdd vss tgate
xa_dacp_p asp vrefp a_dacp vdd vss tgate
xa_dacp_n asn vrefn a_dacp vdd vss tgate
xa_dacn_p asp vrefn a_dacn vdd vss tgate
xa_dacn_n asn vrefp a_dacn vdd vss tgate
xa_clrs_p asp vcm a_clr vdd vss tgate
xa_clrf_p afp vcm a_clr vdd vss tgate
xa_clrs_n asn vcm a_clr vdd vss tgate
xa_clrf_n afn vcm a_clr vdd vss tgate

* bank b, never on the input
xbank_b btp bsp bfp btn bsn bfn vss capbank
xb_top_p btp vrefp b_top vdd vss tgate
xb_top_n btn vrefp b_top vdd vss tgate
xb_amp_p btp xinn b_amp vdd vss tgate
xb_amp_n btn xinp b_amp vdd vss tgate
xb_sout_p bsp fbp b_sout vdd vss tgate
xb_sout_n bsn fbn b_sout vdd vss tgate
xb_fout_p bfp fbp b_fout vdd vss tgate
xb_fout_n bfn fbn b_fout vdd vss tgate
xb_dacp_p bsp vrefp b_dacp vdd vss tgate
xb_dacp_n bsn vrefn b_dacp vdd vss tgate
xb_dacn_p bsp vrefn b_dacn vdd vss tgate
xb_dacn_n bsn vrefp b_dacn vdd vss tgate
xb_clrs_p bsp vcm b_clr vdd vss tgate
xb_clrf_p bfp vcm b_clr vdd vss tgate
xb_clrs_n bsn vcm b_clr vdd vss tgate
xb_clrf_n bfn vcm b_clr vdd vss tgate

* estimated wire loads until the layout is extracted
cw_xinp xinp vss 10f
cw_xinn xinn vss 10f
cw_fbp fbp vss 40f
cw_fbn fbn vss 40f
cw_atp atp vss 15f
cw_atn atn vss 15f
cw_btp btp vss 15f
cw_btn btn vss 15f
cw_asp asp vss 25f
cw_asn asn vss 25f
cw_bsp bsp vss 25f
cw_bsn bsn vss 25f
cw_afp afp vss 25f
cw_afn afn vss 25f
cw_bfp bfp vss 25f
cw_bfn bfn vss 25f
.ends mdac
