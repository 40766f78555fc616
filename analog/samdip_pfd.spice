.subckt samdip_pfd vdd vss ref fb dual pump_en up upb dn dnb far

* INPUT INVERTERS
* The rising-edge detector takes ref and fb straight from the pins. The
* falling-edge detector and the mode flops hang on inverters, and fb carries a
* dummy of the mode-clock inverter so both pins see the same load.
XM1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp edge into the falling-edge flop
XM2 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a mid-rail trip
XM3 fb_b fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM1
XM4 fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XM2
XM5 mode_clock ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the two mode flops
XM6 mode_clock ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XM7 fb_dummy fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pin load equal to XM5
XM8 fb_dummy fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pin load equal to XM6

* RISING-EDGE PFD
* Each flop arms its node *_arm while its clock is low and out of reset, and
* pulls *_n low on the next clock rise. The reset drops *_arm, which lifts *_n.
XM9 up_rise_p ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ arms within a half cycle, light clock load
XM10 up_rise_arm reset_rise_delayed up_rise_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ blocks the arm path while reset is held
XM11 up_rise_arm reset_rise_delayed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the arm node early in the reset pulse
XM12 up_rise_n up_rise_arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the end of the pulse, part of the reset time
XM13 up_rise_n ref up_rise_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 46 ps clock to output at tt, Y drives the OR and both reset gates
XM14 up_rise_s up_rise_arm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM13
XM15 dn_rise_p fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM9
XM16 dn_rise_arm reset_rise_delayed dn_rise_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM10
XM17 dn_rise_arm reset_rise_delayed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM11
XM18 dn_rise_n dn_rise_arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM12
XM19 dn_rise_n fb dn_rise_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM13
XM20 dn_rise_s dn_rise_arm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM14

* FALLING-EDGE PFD
XM21 up_fall_p ref_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM9
XM22 up_fall_arm reset_fall_delayed up_fall_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM10
XM23 up_fall_arm reset_fall_delayed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM11
XM24 up_fall_n up_fall_arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM12
XM25 up_fall_n ref_b up_fall_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM13
XM26 up_fall_s up_fall_arm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM14
XM27 dn_fall_p fb_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM9
XM28 dn_fall_arm reset_fall_delayed dn_fall_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM10
XM29 dn_fall_arm reset_fall_delayed vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM11
XM30 dn_fall_n dn_fall_arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM12
XM31 dn_fall_n fb_b dn_fall_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM13
XM32 dn_fall_s dn_fall_arm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ copy of XM14

* RISING RESET
* reset_rise = UP_rise AND DN_rise, or held while enable_rise is low
XM33 reset_rise_p up_rise_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XR1 sets a 215 ps overlap at tt
XM34 reset_rise dn_rise_n reset_rise_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM33
XM35 reset_rise enable_rise vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold, no speed needed
XM36 reset_rise up_rise_n reset_rise_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XM37 reset_rise dn_rise_n reset_rise_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XM38 reset_rise_s enable_rise vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XR1 reset_rise reset_rise_delayed vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7 $ 5 kOhm, RC part of the reset time barely moves over corners

* FALLING RESET
* reset_fall = (UP_rise OR UP_fall) AND (DN_rise OR DN_fall), or held while
* enable_fall is low. Besides the own overlap this takes the cross terms
* UP_rise.DN_fall and UP_fall.DN_rise, which resets a falling-edge detector
* that disagrees with the rising one (the 180 degree state). The term
* UP_rise.DN_rise also fires it, which in lock is half a cycle from any
* falling-edge event.
XM39 reset_fall_p dn_rise_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrower than XM33, this gate does not clock the far flop
XM40 reset_fall_p dn_fall_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XM39
XM41 reset_fall up_rise_n reset_fall_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XM39
XM42 reset_fall up_fall_n reset_fall_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XM39
XM43 reset_fall enable_fall vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold, no speed needed
XM44 reset_fall up_rise_n reset_fall_u vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XM45 reset_fall_u up_fall_n reset_fall_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XM46 reset_fall dn_rise_n reset_fall_d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XM47 reset_fall_d dn_fall_n reset_fall_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XM48 reset_fall_s enable_fall vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release only, minimum
XR2 reset_fall reset_fall_delayed vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7 $ 5 kOhm, RC part of the reset time barely moves over corners

* OR AND OUTPUT DRIVERS
* up follows up_or through an always-on transmission gate and upb through an
* inverter, so the pair crosses near mid-rail within 9 ps at the three corners.
XM49 up_or up_rise_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 15 fF through the gate and the inverter XM53, XM54
XM50 up_or up_fall_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XM49
XM51 up_or up_rise_n up_or_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slower fall lines up the falling crossing with upb
XM52 up_or_s up_fall_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM51
XM53 upb up_or vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak, upb falls no earlier than up rises
XM54 upb up_or vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 fF, rises with the fall of up
XM55 up vdd up_or vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance gives the inverter delay into 15 fF
XM56 up vss up_or vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM55
XM57 dn_or dn_rise_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM49
XM58 dn_or dn_fall_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM50
XM59 dn_or dn_rise_n dn_or_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM51
XM60 dn_or_s dn_fall_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM52
XM61 dnb dn_or vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of XM53
XM62 dnb dn_or vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM54
XM63 dn vdd dn_or vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM55
XM64 dn vss dn_or vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM56

* PUMP ENABLE FLOP
* Single-phase flop on the reference falling edge (mode_clock rising).
* hold_rise = NOT pump_en as sampled there.
XM65 enable_p pump_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mode flops run once a cycle, minimum
XM66 enable_1 mode_clock enable_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM67 enable_1 pump_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM68 enable_2 mode_clock vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM69 enable_2 enable_1 enable_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM70 enable_s mode_clock vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM71 hold_rise enable_2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM72 hold_rise mode_clock enable_t vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM73 enable_t enable_2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ASYNCHRONOUS HOLD
* pump_en low holds both detectors at once, with no reference edge, so a
* stopped reference cannot leave DN set. The release still waits for the flops.
* It stays retimed only if the flop has seen a reference falling edge with
* pump_en low, so pump_en must not rise while the reference is stopped.
XM108 pump_en_b pump_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static path, minimum
XM109 pump_en_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XM74 enable_rise hold_rise vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static output, drives four gates
XM110 enable_rise pump_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the hold itself, 30 ps is ample
XM111 enable_rise_p pump_en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, the release has a half cycle to spare
XM75 enable_rise hold_rise enable_rise_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ next to the output, it switches on the release

* DUAL FLOP
* Negative-edge single-phase flop on mode_clock, so it samples on the
* reference rising edge. It takes dual AND enable_rise, which releases the
* falling-edge detector on a rising edge, half a cycle before its first event.
XM76 dual_1 dual vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM77 dual_1 enable_rise vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM78 dual_1 mode_clock dual_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM79 dual_a dual dual_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM80 dual_b enable_rise vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM81 dual_p dual_1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
XM82 dual_2 mode_clock dual_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
XM83 dual_2 mode_clock vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM84 dual_q mode_clock vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
XM85 hold_fall dual_2 dual_q vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pfets, twice minimum
XM86 hold_fall dual_2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM87 enable_fall hold_fall vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static output, drives two gates
XM112 enable_fall pump_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XM110
XM113 enable_fall_p pump_en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM111
XM88 enable_fall hold_fall enable_fall_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM75

* PHASE WINDOW FLAG
* UP XOR DN charges window through XR3 onto XC1. The flop samples it on the
* rise of reset_rise, which comes before the XOR has seen the second edge, so
* window holds the whole error interval of that cycle. The sampled level
* crosses the flop's threshold when the interval exceeds about 0.5 ns.
XM89 window_p up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pfets, fast start of the ramp
XM90 window_p dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM89
XM91 window_xor upb window_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM89
XM92 window_xor dnb window_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM89
XM93 window_xor up window_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, empties XC1 between cycles
XM94 window_a dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM93
XM95 window_xor upb window_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM93
XM96 window_b dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM93
XR3 window_xor window vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8 $ 12 kOhm, with C1 0.24 ns, far trips at 0.43 ns at tt
XC1 window vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, the resistor's temperature drift offsets the corner, RC within 10%
XM97 far_p window vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak stack, with XM99 sets the sampling threshold
XM98 far_1 reset_rise far_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM97
XM99 far_1 window vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against XM97, lowers the threshold
XM100 far_2 reset_rise vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, a full half cycle
XM101 far_2 far_1 far_s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluates inside the reset pulse, 210 ps at ff_cold
XM102 far_s reset_rise vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM101
XM103 far_q far_2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores far_q when far_2 falls
XM104 far_q reset_rise far_t vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so far_q dips less before far_2 falls
XM105 far_t far_2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM104
XM106 far far_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static output for the logic
XM107 far far_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* WIRE ESTIMATES
Cwref_b ref_b vss 2f $ wire estimate
Cwfb_b fb_b vss 2f $ wire estimate
Cwmode_clock mode_clock vss 2f $ wire estimate
Cwup_rise_n up_rise_n vss 2f $ wire estimate
Cwdn_rise_n dn_rise_n vss 2f $ wire estimate
Cwup_fall_n up_fall_n vss 2f $ wire estimate
Cwdn_fall_n dn_fall_n vss 2f $ wire estimate
Cwreset_rise reset_rise vss 1f $ wire estimate
Cwreset_rise_delayed reset_rise_delayed vss 1f $ wire estimate
Cwreset_fall reset_fall vss 1f $ wire estimate
Cwreset_fall_delayed reset_fall_delayed vss 1f $ wire estimate
Cwup_or up_or vss 1f $ wire estimate
Cwdn_or dn_or vss 1f $ wire estimate
Cwup up vss 2f $ wire estimate
Cwupb upb vss 2f $ wire estimate
Cwdn dn vss 2f $ wire estimate
Cwdnb dnb vss 2f $ wire estimate
Cwfar far vss 1f $ wire estimate
.ends samdip_pfd
