*---------------------------------------------------------------
* lna122_casbias.spice  cascode-base bias, referenced to gnd
*---------------------------------------------------------------
* vcas = VBE_b + k*VBE_a + I*R2, with k = 1 + Rt/Rb. Two plain diodes fall at -1.6 mV/K; the
* multiplier and the PTAT drop in R2 set 2.05 V at 27 C falling about 1.5 mV/K.

.subckt lna122_casbias vcas1 vcas2 vcc gnd
XR1   vcc  vc    gnd  rppd  w=1e-6 l=7.2e-6 b=0        ; 1.9 kohm, at most 0.4 mA from vcc
XR2   vc   a     gnd  rppd  w=1e-6 l=1.2e-6 b=0        ; 0.38 kohm, 0.09 V PTAT drop
XQa   a    m     k    gnd   npn13G2  Nx=1              ; the multiplied diode, k about 1.45
XRt   a    m     gnd  rppd  w=1e-6 l=14.2e-6 b=0       ; 3.7 kohm, with Rb sets k
XRb   m    k     gnd  rppd  w=1e-6 l=32e-6 b=0         ; 8.3 kohm, 0.1 mA swamps Q_a's I_B
XQb   k    k     gnd  gnd   npn13G2  Nx=1              ; bottom diode
XRs1  vc   vcas1 gnd  rppd  w=1e-6 l=1.7e-6 b=0        ; 0.5 kohm, stages share no node
XRs2  vc   vcas2 gnd  rppd  w=1e-6 l=1.7e-6 b=0
.ends lna122_casbias
