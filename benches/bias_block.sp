lna122 bias block bench
*---------------------------------------------------------------
* bias_block.sp         mirrors, DAC and cascode-base network
*---------------------------------------------------------------
.include cells/lna122_bias.spice
.include cells/lna122_casbias.spice
.param code=0
* I0 of each PTAT reference: the current at 300.15 K (27 C), set for 6.3 mA and 7.4 mA at code 0.
.param i01=1.50e-3 i02=1.775e-3
Vcc vcc 0 {vdd}
Vt2 trim2 0 {vdig*floor(code/4)}
Vt1 trim1 0 {vdig*(floor(code/2)-2*floor(code/4))}
Vt0 trim0 0 {vdig*(code-2*floor(code/2))}
Btk tk 0 V=temper+273.15

* stage 1
Vp1 vcc p1 0
Bp1 p1 vref1 I=i01*(temper+273.15)/300.15
Xb1 vref1 trim2 trim1 trim0 0 lna122_bias wu=1e-6 lu=15e-6 lrb=2.6e-6
XRb1 vref1 f1 0 rppd w=4e-6 l=2.6e-6 b=0
Vb1 f1 bce1 0
XQ1 c1 bce1 0 0 npn13G2 Nx=4
Vc1 c1 0 1.1

* stage 2
Vp2 vcc p2 0
Bp2 p2 vref2 I=i02*(temper+273.15)/300.15
Xb2 vref2 trim2 trim1 trim0 0 lna122_bias wu=2e-6 lu=4.8e-6 lrb=2.6e-6
XRb2 vref2 f2 0 rppd w=4e-6 l=2.6e-6 b=0
Vb2 f2 bce2 0
XQ3 c3 bce2 0 0 npn13G2 Nx=4
Vc3 c3 0 1.1

* cascode-base network, each output loaded with the most base current a CB device draws (8 uA)
Vcs vcc vccs 0
Xcas vcas1 vcas2 vccs 0 lna122_casbias
Il1 vcas1 0 8e-6
Il2 vcas2 0 8e-6

.control
let c = 0
while c < 8
  alterparam code = $&c
  reset
  op
  let vt = 8.617333e-5*v(tk)
  let ip1 = i(vp1)
  let ip2 = i(vp2)
  let ic1 = -i(vc1)
  let ic3 = -i(vc3)
* stage 1: the DAC current (emitter currents of its seven units) and the bias-path equation
  let idac1 = -(@q.xb1.xqu0.qnpn13g2[ie] + @q.xb1.xqu1a.qnpn13g2[ie] + @q.xb1.xqu1b.qnpn13g2[ie] + @q.xb1.xqu2a.qnpn13g2[ie] + @q.xb1.xqu2b.qnpn13g2[ie] + @q.xb1.xqu2c.qnpn13g2[ie] + @q.xb1.xqu2d.qnpn13g2[ie])
  let ibm1 = @q.xb1.xqm.qnpn13g2[ib]
  let ibc1 = i(vb1)
  let eq1 = 4*(ip1 - idac1 - ibm1 - ibc1)*exp(-((v(vref1)-v(f1)) - (v(vref1)-v(xb1.bm)))/vt)
  let er1 = 100*(ic1/eq1 - 1)
  let nb1 = 100*(ic1/(4*(ip1 - idac1)) - 1)
  let idac2 = -(@q.xb2.xqu0.qnpn13g2[ie] + @q.xb2.xqu1a.qnpn13g2[ie] + @q.xb2.xqu1b.qnpn13g2[ie] + @q.xb2.xqu2a.qnpn13g2[ie] + @q.xb2.xqu2b.qnpn13g2[ie] + @q.xb2.xqu2c.qnpn13g2[ie] + @q.xb2.xqu2d.qnpn13g2[ie])
  let ibm2 = @q.xb2.xqm.qnpn13g2[ib]
  let ibc2 = i(vb2)
  let eq2 = 4*(ip2 - idac2 - ibm2 - ibc2)*exp(-((v(vref2)-v(f2)) - (v(vref2)-v(xb2.bm)))/vt)
  let er2 = 100*(ic3/eq2 - 1)
  let nb2 = 100*(ic3/(4*(ip2 - idac2)) - 1)
  let ic1m = 1e3*ic1
  let ic3m = 1e3*ic3
  let id1u = 1e6*idac1
  let id2u = 1e6*idac2
* drain of the weight-1 switch of stage 2 (its largest unit current), on at odd codes
  let vsw2 = 1e3*v(xb2.d0)
  echo "ic1_ma_code$&c = $&ic1m"
  echo "ic3_ma_code$&c = $&ic3m"
  echo "idac1_ua_code$&c = $&id1u"
  echo "idac2_ua_code$&c = $&id2u"
  echo "ratio_err1_pct_code$&c = $&er1"
  echo "ratio_err2_pct_code$&c = $&er2"
  echo "nobase_err1_pct_code$&c = $&nb1"
  echo "nobase_err2_pct_code$&c = $&nb2"
  echo "vref1_v_code$&c = $&v(vref1)"
  echo "vsw2_mv_code$&c = $&vsw2"
  echo "vref2_v_code$&c = $&v(vref2)"
  let c = c + 1
end
let ip1m = 1e3*ip1
let ip2m = 1e3*ip2
let ics = 1e3*i(vcs)
echo "iptat1_ma = $&ip1m"
echo "iptat2_ma = $&ip2m"
echo "vcas1_v = $&v(vcas1)"
echo "vcas2_v = $&v(vcas2)"
echo "icas_ma = $&ics"
* VCE of the network's two npn13G2 (the kit's model holds for 0.4 to 2.0 V; 1.6 V is flagged)
let vcea = v(xcas.a) - v(xcas.k)
echo "vce_cas_top_v = $&vcea"
echo "vce_cas_bottom_v = $&v(xcas.k)"
.endc
.end
