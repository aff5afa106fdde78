*---------------------------------------------------------------
* lna122_tline.spice    lumped line, Q 15 at 122 GHz
*---------------------------------------------------------------
* Sixteen pi sections. A section must stay under 15 degrees at 300 GHz, so one instance serves
* at most 97.6 degrees at 122 GHz; a longer line is two instances in series.
* The return is node 0, an ideal plane; ground-return inductance is carried by the TL_E lines.

.subckt lna122_tline a b z0=50 deg=90

* section values
.param th = {deg*3.14159265358979/180/16}   ; rad at 122 GHz
.param w0 = {2*3.14159265358979*122e9}
.param ls = {z0*th/w0}
.param cs = {th/(z0*w0)}
.param rs = {z0*th/15}                      ; Q 15 at 122 GHz, constant in f

c0  a   0   {cs/2}
r1  a   m1  {rs}
l1  m1  n1  {ls}
c1  n1  0   {cs}
r2  n1  m2  {rs}
l2  m2  n2  {ls}
c2  n2  0   {cs}
r3  n2  m3  {rs}
l3  m3  n3  {ls}
c3  n3  0   {cs}
r4  n3  m4  {rs}
l4  m4  n4  {ls}
c4  n4  0   {cs}
r5  n4  m5  {rs}
l5  m5  n5  {ls}
c5  n5  0   {cs}
r6  n5  m6  {rs}
l6  m6  n6  {ls}
c6  n6  0   {cs}
r7  n6  m7  {rs}
l7  m7  n7  {ls}
c7  n7  0   {cs}
r8  n7  m8  {rs}
l8  m8  n8  {ls}
c8  n8  0   {cs}
r9  n8  m9  {rs}
l9  m9  n9  {ls}
c9  n9  0   {cs}
r10 n9  m10 {rs}
l10 m10 n10 {ls}
c10 n10 0   {cs}
r11 n10 m11 {rs}
l11 m11 n11 {ls}
c11 n11 0   {cs}
r12 n11 m12 {rs}
l12 m12 n12 {ls}
c12 n12 0   {cs}
r13 n12 m13 {rs}
l13 m13 n13 {ls}
c13 n13 0   {cs}
r14 n13 m14 {rs}
l14 m14 n14 {ls}
c14 n14 0   {cs}
r15 n14 m15 {rs}
l15 m15 n15 {ls}
c15 n15 0   {cs}
r16 n15 m16 {rs}
l16 m16 b   {ls}
c16 b   0   {cs/2}
.ends lna122_tline
