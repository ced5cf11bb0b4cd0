* Strip-detector channel
.include channel_params.spice

* Kit devices
* pfet: sky130_fd_pr__pfet_g5v0d10v5, nfet: sky130_fd_pr__nfet_g5v0d10v5
* mim: sky130_fd_pr__cap_mim_m3_1, res: sky130_fd_pr__res_xhigh_po

* Mirror unit of the reference, about 5 uA, wide enough that every mirror shares its model bin
.param unit_w=24 unit_l=4

* Tail and cascode bias
.param tail_units={floor(tail_current/reference_current+0.5)}
.param bias_r_w=0.69
.param tail_drop_l=25.6
.param pair_cascode_l=32
.param load_level_l=57.6

* Small-current chain: fingers of 1 um, the first branch at a fifth of the unit
.param chain_share=5
.param chain_first=100
.param chain_second=50
.param chain_third=8
.param chain_fourth=80

* Divider taps: 1.55 V holder level, 1.5 V VREF, 1.0 V baseline, 2 Mohm in all
.param divider_w=0.69
.param divider_top_l=366.6
.param divider_hold_l=10.5
.param divider_ref_l=104.7
.param divider_base_l=209.4

* Shaper amplifier
.param shaper_pair_w=25 shaper_pair_l=1
.param shaper_load_w=4 shaper_load_l=4
.param shaper_gain_w=10 shaper_gain_l=1
.param shaper_cc_units=1

* First segment of Ri and Rfb, shortened by the delay that the amplifiers add to every code
.param first_share=0.72

* Switches
.param switch_ri_w=24 switch_rfb_w=2 switch_l=0.5
.param mask_switch_w=0.42

* Buffer
.param buffer_pair_w=10 buffer_pair_l=2
.param buffer_load_w=4 buffer_load_l=4
.param buffer_gain_w=20 buffer_gain_l=1
.param buffer_cc_units=2

* Holder
.param holder_pair_w=2 holder_pair_l=10
.param holder_sink_w=2 holder_sink_l=4

* Follower
.param follower_units={floor(follower_current/reference_current+0.5)} follower_w=40 follower_l=1 follower_nf=2

* Gate bypass of the feedback replica
.param replica_bypass_units=4

* Logic, and the injection switches of about 1 kohm
.param logic_pw=1 logic_nw=0.42 logic_l=0.5
.param tie_w=4

* Reference with its start-up
* Threshold-referenced: the current is the threshold device's VGS over the resistor
.subckt channel_reference avdd avss pgate ngate
xthreshold ndrain ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xresistor ngate avss avss sky130_fd_pr__res_xhigh_po w=0.69 l=80
xfollower pgate ndrain ngate avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
xmirror ndrain pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={unit_w} l={unit_l}
xdiode pgate pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={unit_w} l={unit_l}

* Start-up: a weak pull-up senses ngate and injects into it until the reference runs
xpulla pull1 avss avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xpullb pull2 avss pull1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xpullc pull3 avss pull2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xpulld sense avss pull3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xsense sense ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xstart pgate sense ngate avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
.ends

* Bias: cascode gates, the divider taps and the small currents
.subckt channel_bias avdd avss pgate ngate vtc vcp vcn vdiv vhold vbase
+ ireplica ivref1 ivref2 ivwell1 ivwell2 iholder

* Tail cascode gate: a unit current through a resistor and a diode at the cascode's density
xtcsink vtc ngate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xtcres avdd tcr avdd sky130_fd_pr__res_xhigh_po w={bias_r_w} l={tail_drop_l}
xtcdiode vtc vtc tcr avdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode_w/tail_units} l={cascode_l}

* NMOS cascode gate: a diode at the cascode's density above a resistor
* The pair cascode gate is a tap on the same resistor, so it stays quiet against AVDD
xncsource vcn pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={unit_w} l={unit_l}
xncdiode vcn vcn ncr avss sky130_fd_pr__nfet_g5v0d10v5 w={2*cascode_w/tail_units} l={cascode_l}
xncres ncr vcp avss sky130_fd_pr__res_xhigh_po w={bias_r_w} l={load_level_l-pair_cascode_l}
xpcres vcp avss avss sky130_fd_pr__res_xhigh_po w={bias_r_w} l={pair_cascode_l}

* Divider
xdivtop avdd vhold avss sky130_fd_pr__res_xhigh_po w={divider_w} l={divider_top_l}
xdivhold vhold vdiv avss sky130_fd_pr__res_xhigh_po w={divider_w} l={divider_hold_l}
xdivref vdiv vbase avss sky130_fd_pr__res_xhigh_po w={divider_w} l={divider_ref_l}
xdivbase vbase avss avss sky130_fd_pr__res_xhigh_po w={divider_w} l={divider_base_l}

* Small currents: 50 nA, then 1 nA, then 125 pA and 12.5 pA a finger
xfirstsource first pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={unit_w/chain_share} l={unit_l}
xfirstdiode first first avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m={chain_first/chain_share}
xsecondsink second first avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
xseconddiode second second avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 m={chain_second}
xthirdsource third second avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xthirddiode third third avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 m={chain_third}
xfourthsource fourth second avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xfourthdiode fourth fourth avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 m={chain_fourth}

* Feedback replica: one finger, 125 pA
xreplicasink ireplica third avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10

* First VREF section: four fingers in series, 31 pA
xvref1a ivref1 third vref1b avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvref1b vref1b third vref1c avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvref1c vref1c third vref1d avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvref1d vref1d third avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10

* VWELL sections at nanoamperes, because the well's junctions leak more than a picoampere section passes
xnanosource nano second avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xnanodiode nano nano avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvwell1 ivwell1 nano avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 m=8
xvwell2 ivwell2 nano avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 m=2

* Second VREF section: four fingers in series, 3.1 pA
xvref2a ivref2 fourth vref2b avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvref2b vref2b fourth vref2c avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvref2c vref2c fourth vref2d avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xvref2d vref2d fourth avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10

* Holder OTA tail: three fingers in series, 0.33 nA
xholdera iholder second holdb avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xholderb holdb second holdc avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xholderc holdc second avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
.ends

* Two-section filter: subthreshold PMOS sections, each gate from a replica on its input
.subckt channel_filter input output avss gate1 gate2 units=1
xsection1 middle gate1 input input sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xreplica1 gate1 gate1 input input sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcap1 middle avss sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={units}
xsection2 output gate2 middle middle sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xreplica2 gate2 gate2 middle middle sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcap2 output avss sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={units}
.ends

* Pseudo-resistor filter of a reference tap, for gates only
* Both bodies sit on the tap, so no junction of the filtered node is biased
.subckt channel_tap input output avss units=1
xleft input middle middle input sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xright output middle middle input sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xcap output avss sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={units}
.ends

* Input pair unit: two fingers that share a drain
.subckt channel_pair_unit d g s b
xleft d g s b sky130_fd_pr__pfet_g5v0d10v5 w={pair_w} l={pair_l}
xright d g s b sky130_fd_pr__pfet_g5v0d10v5 w={pair_w} l={pair_l}
.ends

* Eight units of the input pair
.subckt channel_pair_octet d g s b
xunit1 d g s b channel_pair_unit
xunit2 d g s b channel_pair_unit
xunit3 d g s b channel_pair_unit
xunit4 d g s b channel_pair_unit
xunit5 d g s b channel_pair_unit
xunit6 d g s b channel_pair_unit
xunit7 d g s b channel_pair_unit
xunit8 d g s b channel_pair_unit
.ends

* CSA: PMOS pair in the VWELL well, telescopic cascode, cascoded tail
.subckt channel_csa in vref csa avdd avss vwell pgate vtc vcp vcn cs
xtail tail pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={tail_units*unit_w} l={unit_l} nf=36
xtailcas cs vtc tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode_w} l={cascode_l} nf=8
* Each device as eight octets of eight units, every finger its own instance for the kit's mismatch
xin1 pin in cs vwell channel_pair_octet
xin2 pin in cs vwell channel_pair_octet
xin3 pin in cs vwell channel_pair_octet
xin4 pin in cs vwell channel_pair_octet
xin5 pin in cs vwell channel_pair_octet
xin6 pin in cs vwell channel_pair_octet
xin7 pin in cs vwell channel_pair_octet
xin8 pin in cs vwell channel_pair_octet
xref1 pref vref cs vwell channel_pair_octet
xref2 pref vref cs vwell channel_pair_octet
xref3 pref vref cs vwell channel_pair_octet
xref4 pref vref cs vwell channel_pair_octet
xref5 pref vref cs vwell channel_pair_octet
xref6 pref vref cs vwell channel_pair_octet
xref7 pref vref cs vwell channel_pair_octet
xref8 pref vref cs vwell channel_pair_octet
xpcasin csa vcp pin avdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode_w} l={cascode_l} nf=8
xpcasref diode vcp pref avdd sky130_fd_pr__pfet_g5v0d10v5 w={cascode_w} l={cascode_l} nf=8
xncasin csa vcn nin avss sky130_fd_pr__nfet_g5v0d10v5 w={cascode_w} l={cascode_l} nf=8
xncasref diode vcn nref avss sky130_fd_pr__nfet_g5v0d10v5 w={cascode_w} l={cascode_l} nf=8
xloadin nin diode rin avss sky130_fd_pr__nfet_g5v0d10v5 w={load_w} l={load_l} nf=2
xloadref nref diode rref avss sky130_fd_pr__nfet_g5v0d10v5 w={load_w} l={load_l} nf=2
xdegin rin avss avss sky130_fd_pr__res_xhigh_po w=5.73 l={load_r/2000*5.73}
xdegref rref avss avss sky130_fd_pr__res_xhigh_po w=5.73 l={load_r/2000*5.73}
.ends

* Feedback: Cf and the subthreshold PMOS whose gate follows the replica
.subckt channel_feedback in csa vdiv vwell vfb avss
xcf in csa sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xfeedback in vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
* Copies as single instances, because the kit bins on the instance width
xreplica1 vfb vfb vdiv vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xreplica2 vfb vfb vdiv vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xreplica3 vfb vfb vdiv vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xreplica4 vfb vfb vdiv vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xbypass vfb avss sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={replica_bypass_units}
.ends

* Follower from the CSA output to the CR network, so that Cd does not load the CSA
* Its n-well sits on its own source, and its current source is cascoded against AVDD ripple
.subckt channel_follower csa csab avdd avss pgate vtc
xsource top pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={follower_units*unit_w} l={unit_l} nf={follower_units}
xcascode csab vtc top avdd sky130_fd_pr__pfet_g5v0d10v5 w={follower_units*cascode_w/tail_units} l={cascode_l}
xfollower avss csa csab csab sky130_fd_pr__pfet_g5v0d10v5 w={follower_w} l={follower_l} nf={follower_nf}
.ends

* Pole-zero copies of the feedback PMOS beside Cd
.subckt channel_polezero csa csab cr vfb vwell
xcopy1 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy2 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy3 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy4 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy5 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy6 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy7 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy8 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy9 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy10 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy11 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy12 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy13 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy14 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy15 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy16 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy17 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy18 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy19 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy20 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy21 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcopy22 cr vfb csa vwell sky130_fd_pr__pfet_g5v0d10v5 w={fb_w} l={fb_l}
xcd1 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd2 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd3 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd4 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd5 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd6 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd7 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd8 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd9 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd10 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd11 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd12 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd13 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd14 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd15 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd16 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd17 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd18 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd19 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd20 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd21 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcd22 csab cr sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
.ends

* Shaper: CR into an active RC integrator; PEAK0 adds one segment of each resistor, PEAK1 two
* A switch closes across its segments while its bit is 0, so the gate takes the bit itself
.subckt channel_shaper cr shaped vrefs avdd avss vwell pgate peak0 peak1
xria cr ri1 avss sky130_fd_pr__res_xhigh_po w={res_w} l={first_share*ri_segment_l}
xrib ri1 ri2 avss sky130_fd_pr__res_xhigh_po w={res_w} l={ri_segment_l}
xric ri2 sum avss sky130_fd_pr__res_xhigh_po w={res_w} l={2*ri_segment_l}
xsrib ri2 peak0 ri1 vwell sky130_fd_pr__pfet_g5v0d10v5 w={switch_ri_w} l={switch_l}
xsric sum peak1 ri2 vwell sky130_fd_pr__pfet_g5v0d10v5 w={switch_ri_w} l={switch_l}
xrfba sum rfb1 avss sky130_fd_pr__res_xhigh_po w={res_w} l={first_share*rfb_segment_l}
xrfbb rfb1 rfb2 avss sky130_fd_pr__res_xhigh_po w={res_w} l={rfb_segment_l}
xrfbc rfb2 shaped avss sky130_fd_pr__res_xhigh_po w={res_w} l={2*rfb_segment_l}
xsrfbb rfb2 peak0 rfb1 vwell sky130_fd_pr__pfet_g5v0d10v5 w={switch_rfb_w} l={switch_l}
xsrfbc shaped peak1 rfb2 vwell sky130_fd_pr__pfet_g5v0d10v5 w={switch_rfb_w} l={switch_l}
xcfb sum shaped sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

* Amplifier: PMOS pair on VWELL, NMOS mirror, NMOS gain stage with Miller compensation
xtail tail pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={2*unit_w} l={unit_l} nf=2
xminus first sum tail vwell sky130_fd_pr__pfet_g5v0d10v5 w={shaper_pair_w} l={shaper_pair_l} nf=2
xplus second vrefs tail vwell sky130_fd_pr__pfet_g5v0d10v5 w={shaper_pair_w} l={shaper_pair_l} nf=2
xdiode first first avss avss sky130_fd_pr__nfet_g5v0d10v5 w={shaper_load_w} l={shaper_load_l}
xmirror second first avss avss sky130_fd_pr__nfet_g5v0d10v5 w={shaper_load_w} l={shaper_load_l}
xgain shaped second avss avss sky130_fd_pr__nfet_g5v0d10v5 w={shaper_gain_w} l={shaper_gain_l}
xsource shaped pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={2*unit_w} l={unit_l} nf=2
xcc second shaped sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={shaper_cc_units}
.ends

* Baseline holder: a slow OTA compares the shaper output with its level and drives a sink at the CR node
.subckt channel_holder shaped vhold cr avdd avss iholder
xplus first vhold iholder avdd sky130_fd_pr__pfet_g5v0d10v5 w={holder_pair_w} l={holder_pair_l}
xminus control shaped iholder avdd sky130_fd_pr__pfet_g5v0d10v5 w={holder_pair_w} l={holder_pair_l}
xdiode first first avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xmirror control first avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
xcap control avss sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={holder_units}
xsink cr control sink avss sky130_fd_pr__nfet_g5v0d10v5 w={holder_sink_w} l={holder_sink_l}
xdegeneration sink avss avss sky130_fd_pr__res_xhigh_po w={res_w} l={holder_r/ri_segment*ri_segment_l}
.ends

* MASK switch and the inverting buffer
* Capacitive gain of -1 around a two-stage amplifier; a pseudo-resistor sets its DC level at the baseline.
* MASK opens the input switch and shorts the feedback capacitor, so OUT follows the baseline level
.subckt channel_buffer shaped out vbase vhold avdd avss pgate mask maskn
xinput shaped mask bufin avdd sky130_fd_pr__pfet_g5v0d10v5 w={mask_switch_w} l={switch_l}
xshort out maskn minus out sky130_fd_pr__pfet_g5v0d10v5 w={mask_switch_w} l={switch_l}
* Hold the input plate at the shaper's level while masked, so that it does not drift
xhold vhold maskn bufin avdd sky130_fd_pr__pfet_g5v0d10v5 w={mask_switch_w} l={switch_l}
xcin1 bufin minus sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcin2 bufin minus sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcfo1 out minus sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xcfo2 out minus sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xleft out middle middle out sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
xright minus middle middle out sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10

* Amplifier
xtail tail pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={unit_w/2} l={unit_l}
xminus first minus tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={buffer_pair_w} l={buffer_pair_l}
xplus second vbase tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={buffer_pair_w} l={buffer_pair_l}
xdiode first first avss avss sky130_fd_pr__nfet_g5v0d10v5 w={buffer_load_w} l={buffer_load_l}
xmirror second first avss avss sky130_fd_pr__nfet_g5v0d10v5 w={buffer_load_w} l={buffer_load_l}
xgain out second avss avss sky130_fd_pr__nfet_g5v0d10v5 w={buffer_gain_w} l={buffer_gain_l} nf=2
xsource out pgate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={2*unit_w} l={unit_l} nf=2
xcc second out sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l} m={buffer_cc_units}
.ends

* Injection: Cinj from IN to a plate that TPEN connects to TP, and otherwise to AVSS
* The tie's gate sits at the holder level and not at DVDD, because the kit gives a fully-on
* nfet_g5v0d10v5 negative thermal noise, and the tie is in the noise path through Cinj
.subckt channel_injection in tp avdd avss vhold tpen tpenn
xcinj plate in sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
xpass tp tpenn plate avdd sky130_fd_pr__pfet_g5v0d10v5 w={tie_w} l={logic_l}
xpassn tp tpen plate avss sky130_fd_pr__nfet_g5v0d10v5 w={tie_w} l={logic_l}
xtiegate vhold tpen tiegate avdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_pw} l={logic_l}
xtieoff tiegate tpen avss avss sky130_fd_pr__nfet_g5v0d10v5 w={logic_nw} l={logic_l}
xtie plate tiegate avss avss sky130_fd_pr__nfet_g5v0d10v5 w={tie_w} l={logic_l}
.ends

* Control buffer: two inverters on DVDD, the true level and its complement
.subckt channel_control input buffered inverted dvdd dvss
xp1 inverted input dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_pw} l={logic_l}
xn1 inverted input dvss dvss sky130_fd_pr__nfet_g5v0d10v5 w={logic_nw} l={logic_l}
xp2 buffered inverted dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_pw} l={logic_l}
xn2 buffered inverted dvss dvss sky130_fd_pr__nfet_g5v0d10v5 w={logic_nw} l={logic_l}
.ends

* Channel
.subckt channel in out tp avdd avss dvdd dvss peak1 peak0 tpen mask
xreference avdd avss pgate ngate channel_reference
xbias avdd avss pgate ngate vtc vcp vcn vdiv vhold vbasetap vfb ivref1 ivref2 ivwell1 ivwell2
+ iholder channel_bias
xvref vdiv vref avss ivref1 ivref2 channel_filter units={vref_units}
xvwell avdd vwell avss ivwell1 ivwell2 channel_filter units={vwell_units}
xvrefs vdiv vrefs avss channel_tap units=10
xvbase vbasetap vbase avss channel_tap units=10
xcsa in vref csa avdd avss vwell pgate vtc vcp vcn cs channel_csa
xfeedback in csa vdiv vwell vfb avss channel_feedback
xfollower csa csab avdd avss pgate vtc channel_follower
xpolezero csa csab cr vfb vwell channel_polezero
xshaper cr shaped vrefs avdd avss vwell pgate peak0b peak1b channel_shaper
xholder shaped vhold cr avdd avss iholder channel_holder
xbuffer shaped out vbase vhold avdd avss pgate maskb maskn channel_buffer
xinjection in tp avdd avss vhold tpenb tpenn channel_injection
xpeak1 peak1 peak1b peak1n dvdd dvss channel_control
xpeak0 peak0 peak0b peak0n dvdd dvss channel_control
xtpen tpen tpenb tpenn dvdd dvss channel_control
xmask mask maskb maskn dvdd dvss channel_control
.ends
