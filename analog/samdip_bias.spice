.subckt samdip_bias vdd vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp

* BETA MULTIPLIER CORE
* M1 and M2 run in strong inversion, so the current follows 1/(mu R^2). R1 is n-diffusion, the
* kit's steepest resistor that keeps a narrow corner spread (+1420 ppm/K), so its rise takes
* out over half of the mobility drift.
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.25 for Vov near 0.4 at 5 uA
XM2 vp vn ns vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ K = 4 against M1
XR1 ns vss vss sky130_fd_pr__res_generic_nd w=1 l=307 $ 36k, 5 uA a branch at tt
XM3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit PMOS, 5 uA
XM4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of XM3

* START-UP
XMS1 su pd vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMS2 su vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense, many times stronger than XMS1
XMS3 vp su vss vss sky130_fd_pr__nfet_01v8 L=6 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, long so the restart overshoot stays under 2x
XMS4 su pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the kick off

* POWER-DOWN
XMI1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 vp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts 1.3 pF of mirror gates in about 10 ns
XMP2 vn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the NMOS gates low

* OUTPUT MIRRORS
* Four units each, 20 uA. No cascode: the output sits 1.0 to 1.2 V below vdd, close to
* the Vsg of XM3, and the current moves 1.4% over 0.4 to 1.0 V at the block's diode.
XMO1 ib_vco vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMO2 ib_divq vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMO3 ib_c2c0 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMO4 ib_c2c1 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMO5 ib_c2c2 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMO6 ib_c2c3 vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMO7 ib_cp vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends samdip_bias
