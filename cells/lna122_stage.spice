* lna122_stage: one cascode stage of the 122 GHz LNA, a common emitter under a common base.
* Sizes from the npn13G2 characterisation and the one-stage feed bench (doc/design-note.md, "Stage").

* lna122_cb: the common-base half with its base network. Ports: c (collector), e (emitter, the CE's
* collector), vcas (base bias from the cascode-base network), gnd. A block of its own so that the
* stability bench can look into the CB emitter (re_zcb_min_ohm, R2).
.subckt lna122_cb c e vcas gnd
* Q_cb: Nx=4, the CE's size, so both run one current density and the CE sees the CB's 1/gm (no Miller gain).
XQcb c bcb e gnd npn13G2 Nx=4
* R_g: a standing rsil resistor, about 11 ohm (7 ohm/sq x 1 sq plus contacts), in the CB base (R2): it damps
* the series-resonant base capacitor so the CB emitter's real part stays positive up to 300 GHz.
XRg bcb g gnd rsil w=2e-6 l=2e-6
* C_cb: cap_rfcmim 11 x 11 um, about 180 fF with about 10 pH of plate and feed inductance, series-resonant
* near 120 GHz, so the CB base is a short at the working frequency (R2); substrate to gnd.
XCcb g gnd gnd cap_rfcmim w=11e-6 l=11e-6
* Low-frequency decoupling: an rsil resistor of about 18 ohm (2 sq plus contacts) to a 1.7 pF cap_cmim
* (34 x 34 um): the base stays grounded below the MIM's resonance, and the resistor damps the second resonance.
XRd g vcas gnd rsil w=2e-6 l=4e-6
XCd vcas gnd cap_cmim w=34e-6 l=34e-6
.ends lna122_cb

* lna122_stage. Ports: b (CE base), c (CB collector), e (CE emitter, to its emitter return line),
* vcas (CB base bias), gnd.
.subckt lna122_stage b c e vcas gnd
* Q_ce: Nx=4 at 5-6 mA is 1.25-1.5 mA per emitter unit, where U at 122 GHz levels off (10.6 dB at 5 mA in the
* characterisation) while the base's input capacitance stays small enough to match; VCE about 1.1 V.
XQce x b e gnd npn13G2 Nx=4
Xcb c x vcas gnd lna122_cb
.ends lna122_stage
