* CSA bias filter

* ib: 1 uA sourced by bias_ref; vbn: filtered gate to M2, the boost sink and the local mirrors
.subckt bias_filter VDD VSS ib vbn

* the NMOS unit that M2 copies 28 times, w=2u l=16u at 1 uA
XMNB ib ib VSS VSS sg13_lv_nmos w=2u l=16u ng=1

* M2 copies the reference 28 times, noise and all: a 6 MOhm, 4 pF low-pass (plus M2's own
* 3 pF of gate) takes the reference's noise out of the shaping band (4 kHz)
* ten straight segments as drawn
XRFN1 ib rfs1 VSS rhigh w=0.5u l=185.1u b=0
XRFN2 rfs1 rfs2 VSS rhigh w=0.5u l=185.1u b=0
XRFN3 rfs2 rfs3 VSS rhigh w=0.5u l=185.1u b=0
XRFN4 rfs3 rfs4 VSS rhigh w=0.5u l=185.1u b=0
XRFN5 rfs4 rfs5 VSS rhigh w=0.5u l=185.1u b=0
XRFN6 rfs5 rfs6 VSS rhigh w=0.5u l=185.1u b=0
XRFN7 rfs6 rfs7 VSS rhigh w=0.5u l=185.1u b=0
XRFN8 rfs7 rfs8 VSS rhigh w=0.5u l=185.1u b=0
XRFN9 rfs8 rfs9 VSS rhigh w=0.5u l=185.1u b=0
XRFN10 rfs9 vbn VSS rhigh w=0.5u l=185.1u b=0
XCFN vbn VSS cap_cmim w=51.6u l=51.6u
.ends bias_filter
