input-referred noise estimate of the multiplying stage from .noise
* switch controls are held static in the two phases of the conversion, so the figures are an estimate:
* ngspice has no periodic noise analysis and devices are silent in transient
.include ../spice/mdac.spice
.include ../spice/bias.spice
.include ../spice/comparator.spice

* klu gives wrong results in .noise
.option sparse

.param hi={vdd}
.param lo=0

* supply and references
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 10 noisy=0
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 10 noisy=0
crn vrefn 0 1n
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 10 noisy=0
ccm vcm 0 1n
vpd pd 0 0

* input at mid-scale through the source resistance, whose own noise is the driver's
vinp vinp_src 0 dc {vcm} ac 1
rinp vinp_src vinp 200 noisy=0
vinn vinn_src 0 {vcm}
rinn vinn_src vinn 200 noisy=0

* sample: bank A on the input with its top plates on vrefp, ota in reset, bank B cleared
vs_on s_on 0 {hi}
vs_off s_off 0 {lo}
xbias_s ibias_s pd vdd 0 bias
xsample vinp vinn vrefp vrefn vcm sresp sresn sresp sresn ibias_s pd
+ s_on s_off s_on s_off s_off s_off s_off s_off
+ s_on s_off s_off s_off s_off s_off s_on
+ s_on s_on s_off vdd 0 mdac
xcmp_s sresp sresn vinp vinn s_off s_off scmpp scmpn pd vdd 0 comparator

* amplify: bank A in feedback with its dac on vrefp, bank B sampling the output
xbias_a ibias_a pd vdd 0 bias
xamplify vinp vinn vrefp vrefn vcm aresp aresn aresp aresn ibias_a pd
+ s_off s_on s_off s_off s_on s_on s_off s_off
+ s_on s_off s_on s_on s_off s_off s_off
+ s_off s_on s_off vdd 0 mdac
xcmp_a aresp aresn vinp vinn s_off s_off acmpp acmpn pd vdd 0 comparator

* dc paths for nets that only capacitors hold in the real circuit
* the resistors are noiseless and act below about 2 khz, under the 10 khz start of the integral;
* they must stay far below 1 tohm, where gmin and junction leakage would set the node instead.
* cmfb takes the value that the switched-capacitor loop settles to, cmref + mean output - vcm
rtop_p xamplify.xinp vrefp 1e9 noisy=0
rtop_n xamplify.xinn vrefp 1e9 noisy=0
bcm_s cmset_s 0 v=v(xsample.cmref)+(v(sresp)+v(sresn))/2-{vcm}
rcm_s cmset_s xsample.cmfb 1e9 noisy=0
bcm_a cmset_a 0 v=v(xamplify.cmref)+(v(aresp)+v(aresn))/2-{vcm}
rcm_a cmset_a xamplify.cmfb 1e9 noisy=0
.nodeset v(sresp)={vcm} v(sresn)={vcm} v(aresp)={vcm} v(aresn)={vcm}

* held voltage across each bank, top plate against the bottom plates
ehs_p hsp 0 xsample.asp xsample.atp 1
ehs_n hsn 0 xsample.asn xsample.atn 1
eha_p hap 0 xamplify.bsp xamplify.btp 1
eha_n han 0 xamplify.bsn xamplify.btn 1

.control
op
print v(aresp) v(aresn) v(xamplify.xinp) v(xamplify.cmfb)
noise v(hsp,hsn) vinp dec 10 10k 10g 1
setplot noise2
let sample_uv = 1e6 * onoise_total
echo "sample_uv = $&sample_uv"
noise v(hap,han) vinp dec 10 10k 10g 1
setplot noise4
let amplify_uv = 1e6 * onoise_total
echo "amplify_uv = $&amplify_uv"
rusage time

* the bias resistors must show their thermal noise, which some kit resistors lose in .noise
let bias_r1 = onoise_total_r.xbias_a.xr1.r0_thermal
let bias_r2 = onoise_total_r.xbias_a.xr2.r0_thermal
let bias_r3 = onoise_total_r.xbias_a.xr3.r0_thermal
let bias_r4 = onoise_total_r.xbias_a.xr4.r0_thermal
let bias_resistor_nv = 1e9 * sqrt(bias_r1^2 + bias_r2^2 + bias_r3^2 + bias_r4^2)
echo "bias_resistor_nv = $&bias_resistor_nv"
.endc
.end
