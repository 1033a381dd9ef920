* A flat three-stage ring as an extractor writes it: each stage's inner net carries its
* instance name (x2_m); tdev is a placeholder device, the file is only read.
.subckt sylrosc_ring rail vss run y
X0 n1 y x1_m vss tdev
X1 x1_m y vss vss tdev
X2 n2 n1 x2_m vss tdev
X3 x2_m n1 vss vss tdev
X4 y n2 x3_m vss tdev
X5 x3_m n2 vss vss tdev
X6 n1 run vss vss tdev
C0 n1 vss 4e-15
C1 n1 n2 1e-15
C2 x2_m n1 3e-16
C3 x2_m n2 2e-16
C4 x2_m y 5e-17
C5 x2_m rail 7e-17
C6 y vss 1.2e-14
.ends sylrosc_ring
