* core_bjt: nine-unit npn13G2 pair with R1 and R2
.subckt core_bjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base vss c_rep b_rep

* 3 x 3 common-centroid array, placed as
*   q0 q5 q6
*   q7 q4 q1
*   q2 q3 q8
* Self-heating is off (selft=0): at 1 uA the temperature rise is below 10 uK, and the
* thermal node stalls the solver at zero current and when cold.
xq0 c0 base e0 vss npn13G2 Nx=1 selft=0
xq1 c1 base e1 vss npn13G2 Nx=1 selft=0
xq2 c2 base e2 vss npn13G2 Nx=1 selft=0
xq3 c3 base e3 vss npn13G2 Nx=1 selft=0
xq4 c4 base e4 vss npn13G2 Nx=1 selft=0
xq5 c5 base e5 vss npn13G2 Nx=1 selft=0
xq6 c6 base e6 vss npn13G2 Nx=1 selft=0
xq7 c7 base e7 vss npn13G2 Nx=1 selft=0
xq8 c8 base e8 vss npn13G2 Nx=1 selft=0

* base-current replica, a tenth unit outside the array
xqrep c_rep b_rep vss vss npn13G2 Nx=1 selft=0

* R1 = 2 units, R2 = 24 units of one rppd unit (27.5 kOhm)
xr1a e_q2 r1m vss rppd w=0.8u l=83.7u
xr1b r1m vss vss rppd w=0.8u l=83.7u
xr2_0 base r2m0 vss rppd w=0.8u l=83.7u
xr2_1 r2m0 r2m1 vss rppd w=0.8u l=83.7u
xr2_2 r2m1 r2m2 vss rppd w=0.8u l=83.7u
xr2_3 r2m2 r2m3 vss rppd w=0.8u l=83.7u
xr2_4 r2m3 r2m4 vss rppd w=0.8u l=83.7u
xr2_5 r2m4 r2m5 vss rppd w=0.8u l=83.7u
xr2_6 r2m5 r2m6 vss rppd w=0.8u l=83.7u
xr2_7 r2m6 r2m7 vss rppd w=0.8u l=83.7u
xr2_8 r2m7 r2m8 vss rppd w=0.8u l=83.7u
xr2_9 r2m8 r2m9 vss rppd w=0.8u l=83.7u
xr2_10 r2m9 r2m10 vss rppd w=0.8u l=83.7u
xr2_11 r2m10 r2m11 vss rppd w=0.8u l=83.7u
xr2_12 r2m11 r2m12 vss rppd w=0.8u l=83.7u
xr2_13 r2m12 r2m13 vss rppd w=0.8u l=83.7u
xr2_14 r2m13 r2m14 vss rppd w=0.8u l=83.7u
xr2_15 r2m14 r2m15 vss rppd w=0.8u l=83.7u
xr2_16 r2m15 r2m16 vss rppd w=0.8u l=83.7u
xr2_17 r2m16 r2m17 vss rppd w=0.8u l=83.7u
xr2_18 r2m17 r2m18 vss rppd w=0.8u l=83.7u
xr2_19 r2m18 r2m19 vss rppd w=0.8u l=83.7u
xr2_20 r2m19 r2m20 vss rppd w=0.8u l=83.7u
xr2_21 r2m20 r2m21 vss rppd w=0.8u l=83.7u
xr2_22 r2m21 r2m22 vss rppd w=0.8u l=83.7u
xr2_23 r2m22 vss vss rppd w=0.8u l=83.7u
.ends core_bjt
