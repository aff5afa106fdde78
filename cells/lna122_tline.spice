* lna122_tline: lumped transmission line with a Q of 15 at 122 GHz
*
* Ports: a b. The return is the global ground, node 0: these lines sit outside the drawn
* core on an ideal ground plane; the ground-return inductance of the stages is modelled
* by the emitter lines TL_E, which are lines of this cell in their own right. Benches tie
* the top level's gnd to 0.
*
* Parameters: z0 (ohm), deg (electrical length in degrees at 122 GHz).
*
* A ladder of N = 16 identical pi sections (C/2 - R - L - C/2; the inner halves merge
* into C). Pi, not T: each end of the line is a shunt capacitor, so a line ends on the
* same kind of element as the pads, device capacitances and MIM shorts it meets, and no
* extra series inductor sits at the port; it also needs 16 inductors where a T ladder
* needs 17.
*
* Per section, with theta = deg/16 in radians at 122 GHz and w = 2*pi*122 GHz:
*   L = z0*theta/w,  C = theta/(z0*w),  R = w*L/15 = z0*theta/15
* R is a constant resistor (Q 15 at 122 GHz only, falling as 1/f above it); no shunt loss.
*
* Longest line served: a section may be at most 15 degrees at 300 GHz, i.e.
* 15*122/300 = 6.1 degrees at 122 GHz, so deg <= 16*6.1 = 97.6 degrees at 122 GHz
* (a quarter wave with 7.6 degrees to spare). A longer line is two instances in series.
* Nothing here stops a longer deg: the benches keep to it.
* A pi section's image impedance is z0/sqrt(1-(theta/2)^2) and its phase acos(1-theta^2/2):
* at 15 degrees a section is 0.9 % high in impedance and 0.3 % long in phase.

.subckt lna122_tline a b z0=50 deg=90
.param th = {deg*3.14159265358979/180/16}   ; section length, rad at 122 GHz
.param w0 = {2*3.14159265358979*122e9}      ; 122 GHz
.param ls = {z0*th/w0}                      ; series L of one section
.param cs = {th/(z0*w0)}                    ; shunt C of one section
.param rs = {z0*th/15}                      ; w0*ls/15: Q 15 at 122 GHz
c0  a   0 {cs/2}                            ; half section at port a
r1  a   m1  {rs}
l1  m1  n1  {ls}
c1  n1  0 {cs}
r2  n1  m2  {rs}
l2  m2  n2  {ls}
c2  n2  0 {cs}
r3  n2  m3  {rs}
l3  m3  n3  {ls}
c3  n3  0 {cs}
r4  n3  m4  {rs}
l4  m4  n4  {ls}
c4  n4  0 {cs}
r5  n4  m5  {rs}
l5  m5  n5  {ls}
c5  n5  0 {cs}
r6  n5  m6  {rs}
l6  m6  n6  {ls}
c6  n6  0 {cs}
r7  n6  m7  {rs}
l7  m7  n7  {ls}
c7  n7  0 {cs}
r8  n7  m8  {rs}
l8  m8  n8  {ls}
c8  n8  0 {cs}
r9  n8  m9  {rs}
l9  m9  n9  {ls}
c9  n9  0 {cs}
r10 n9  m10 {rs}
l10 m10 n10 {ls}
c10 n10 0 {cs}
r11 n10 m11 {rs}
l11 m11 n11 {ls}
c11 n11 0 {cs}
r12 n11 m12 {rs}
l12 m12 n12 {ls}
c12 n12 0 {cs}
r13 n12 m13 {rs}
l13 m13 n13 {ls}
c13 n13 0 {cs}
r14 n13 m14 {rs}
l14 m14 n14 {ls}
c14 n14 0 {cs}
r15 n14 m15 {rs}
l15 m15 n15 {ls}
c15 n15 0 {cs}
r16 n15 m16 {rs}
l16 m16 b   {ls}
c16 b   0 {cs/2}                            ; half section at port b
.ends lna122_tline
