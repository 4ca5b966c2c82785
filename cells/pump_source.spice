* Source-switched charge pump core

.subckt pump vdd vss up upb dn dnb iref out

* Sink iref in the reference stack
* XWR stands in for the down switch, held on and scaled 1:10, so the reference
* sees the same source drop as the sink.
XSR na vgn nrs vss sg13_hv_nmos w=10u l=1u ng=2 m=2
XCR iref vcasn na vss sg13_hv_nmos w=10u l=0.5u ng=2 m=2
XWR nrs vdd vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1

* Buffer the sink gate line
* The switched sink source kicks vgn through the gate-source capacitance of XSD.
* The follower and its diode load hold vgn at low impedance, so the kick settles
* within about a nanosecond instead of the ten that the bare reference needs.
XF1 vdd iref vgn vss sg13_hv_nmos w=5u l=0.5u ng=1 m=2
XF2 vgn vgn vss vss sg13_hv_nmos w=5u l=0.5u ng=1 m=8

* Make the reference drain the dominant pole of the follower loop
XKR vss iref vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1

* Mirror 1:10 into the down sink
XCD out vcasn nsd vss sg13_hv_nmos w=10u l=0.5u ng=2 m=20
XSD nsd vgn nss vss sg13_hv_nmos w=10u l=1u ng=2 m=20

* Switch the sink source
* XWD is wider than the current alone needs, and XDD, a half-size dummy on dnb,
* takes back part of its channel charge. The rest lands on nss at turn-off and adds
* to the down tail, which balances the up tail at zero phase error.
XWD nss dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=12
XDD nss dnb nss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=12

* Switch the up source
XWU nup upb vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 m=4
XPU out vgp nup vdd sg13_hv_pmos w=8u l=0.5u ng=2 m=4

* Copy both paths at one quarter with the switches held on
XWUR nupr vss vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 m=1
XPR rep vgp nupr vdd sg13_hv_pmos w=8u l=0.5u ng=2 m=1
XCDR rep vcasn nsr vss sg13_hv_nmos w=10u l=0.5u ng=2 m=5
XSDR nsr vgn nssr vss sg13_hv_nmos w=10u l=1u ng=2 m=5
XWDR nssr vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=3

* Bias the PMOS current sources
XB1 vbp vgn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XB2 vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* Bias the sink cascodes
XB3 vcasn vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XB4 vcasn vcasn vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1

* Decouple the cascode gate line
XKC vss vcasn vss vss sg13_hv_nmos w=20u l=5u ng=2 m=1

* Bias the amplifier cascodes
XB5 vcp vgn vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XB6 vcp vcp vdd vdd sg13_hv_pmos w=1u l=6u ng=1 m=1
XB11 vcn vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XB12 vcn vcn vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1

* Set the clamp level
* A small down stack is fed about 2/3 of its own saturated current, so vcl sits just
* below its knee and the replica still carries most of its current when clamped.
XB7 vcl vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XB8 vcl vdd nk1 vss sg13_hv_nmos w=0.36u l=1.1u ng=1 m=1
XB9 nk1 vcasn nk2 vss sg13_hv_nmos w=6u l=0.5u ng=1 m=1
XB10 nk2 vgn vss vss sg13_hv_nmos w=6u l=1u ng=1 m=1

* Compare the replica with out, NMOS pair
XAT1 tn vgn vss vss sg13_hv_nmos w=3u l=1u ng=1 m=2
XAN1 fa1 rep tn vss sg13_hv_nmos w=25u l=4u ng=2 m=1
XAN2 fa2 out tn vss sg13_hv_nmos w=25u l=4u ng=2 m=1

* Compare the replica with max(out, vcl), PMOS pair
* XAK2 turns the out side into a series pair, so the higher of out and vcl sets its
* current. XAK1 only mirrors that structure on the replica side.
XAT2 tp vbp vdd vdd sg13_hv_pmos w=3u l=2u ng=1 m=1
XAP1 pc1 rep tp vdd sg13_hv_pmos w=25u l=4u ng=2 m=1
XAP2 pc2 out tp vdd sg13_hv_pmos w=25u l=4u ng=2 m=1
XAK1 fb1 vss pc1 vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
XAK2 fb2 vcl pc2 vdd sg13_hv_pmos w=10u l=1u ng=1 m=1

* Fold both pairs onto the up gate
XAS1 fa1 vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=3
XAS2 fa2 vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=3
XAC1 xa vcp fa1 vdd sg13_hv_pmos w=16u l=2u ng=2 m=1
XAC2 vgp vcp fa2 vdd sg13_hv_pmos w=16u l=2u ng=2 m=1
XAC3 xa vcn fb1 vss sg13_hv_nmos w=20u l=2u ng=2 m=2
XAC4 vgp vcn fb2 vss sg13_hv_nmos w=20u l=2u ng=2 m=2
XAM1 fb1 xa vss vss sg13_hv_nmos w=20u l=2u ng=2 m=2
XAM2 fb2 xa vss vss sg13_hv_nmos w=20u l=2u ng=2 m=2

* Compensate across the replica up device
XCC vgp rep cap_cmim w=36u l=36u

.ends pump
