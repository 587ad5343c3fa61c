* OTA devices drawn in the core so far, net names as in the core; sizes of the second-cut OTA
.subckt ota_drawn ota_inp ota_inn ota_outp ota_outn iota sensep sensen vcm
XMinp first_outp ota_inp tail tail sg13_lv_pmos w=150u l=0.3u ng=30 m=1
XMinn first_outn ota_inn tail tail sg13_lv_pmos w=150u l=0.3u ng=30 m=1
XMloadcascp first_outp cascode_bias load_mid_p vss sg13_lv_nmos w=75u l=0.5u ng=15 m=1
XMloadcascn first_outn cascode_bias load_mid_n vss sg13_lv_nmos w=75u l=0.5u ng=15 m=1
XMloadfixp load_mid_p load_bias vss vss sg13_lv_nmos w=50u l=1.0u ng=10 m=1
XMloadfixn load_mid_n load_bias vss vss sg13_lv_nmos w=50u l=1.0u ng=10 m=1
XMloadcmp load_mid_p first_cm vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m=1
XMloadcmn load_mid_n first_cm vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m=1
XMtail tail iota vdd vdd sg13_lv_pmos w=150u l=1.0u ng=30 m=1
XMsourcep ota_outp iota vdd vdd sg13_lv_pmos w=280u l=3.0u ng=56 m=1
XMsourcen ota_outn iota vdd vdd sg13_lv_pmos w=280u l=3.0u ng=56 m=1
XMcontrolp ota_outp cm_control vdd vdd sg13_lv_pmos w=32u l=0.6u ng=16 m=1
XMcontroln ota_outn cm_control vdd vdd sg13_lv_pmos w=32u l=0.6u ng=16 m=1
XMdrivecascp ota_outp cascode_bias drive_mid_p vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1
XMdrivecascn ota_outn cascode_bias drive_mid_n vss sg13_lv_nmos w=160u l=0.5u ng=32 m=1
XMdrivep drive_mid_p first_outp vss vss sg13_lv_nmos w=64u l=0.3u ng=16 m=1
XMdriven drive_mid_n first_outn vss vss sg13_lv_nmos w=64u l=0.3u ng=16 m=1
XRzerop first_outp miller_p vss rppd w=1.5e-6 l=2.5e-6 m=1 b=0
XRzeron first_outn miller_n vss rppd w=1.5e-6 l=2.5e-6 m=1 b=0
XCmillerp miller_p ota_outp cap_cmim w=23.6e-6 l=23.6e-6 m=1
XCmillern miller_n ota_outn cap_cmim w=23.6e-6 l=23.6e-6 m=1
XMbias iota iota vdd vdd sg13_lv_pmos w=10u l=1.0u ng=2 m=1
XMcascodefeed cascode_bias iota vdd vdd sg13_lv_pmos w=5u l=1.0u ng=1 m=1
XMcascodediode cascode_ref cascode_ref vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMloadfeed load_bias iota vdd vdd sg13_lv_pmos w=5u l=1.0u ng=1 m=1
XMloadreplicacasc load_bias cascode_bias replica_mid vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMloadreplica replica_mid load_bias vss vss sg13_lv_nmos w=5u l=1.0u ng=1 m=1
XMreplicafixed cm_reference iota vdd vdd sg13_lv_pmos w=17.6u l=3.0u ng=4 m=1
XMreplicacontrol cm_reference cm_reference vdd vdd sg13_lv_pmos w=2u l=0.6u ng=1 m=1
XMreplicacasc cm_reference cascode_bias reference_mid vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMreplicadrive reference_mid first_cm vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XRcascode cascode_bias cascode_ref vss rppd w=0.5e-6 l=57.0e-6 m=1 b=0
XRfirstp first_outp first_cm vss rhigh w=0.5e-6 l=150e-6 m=1 b=0
XRfirstn first_outn first_cm vss rhigh w=0.5e-6 l=150e-6 m=1 b=0
XCfirstp first_outp first_cm cap_cmim w=5e-6 l=5e-6 m=1
XCfirstn first_outn first_cm cap_cmim w=5e-6 l=5e-6 m=1
XCcm1p cm1_top_p cm1_bottom_p cap_cmim w=7.5e-6 l=7.5e-6 m=3
XSsense1pn sensep f2 cm1_top_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSsense1pp cm1_top_p f2b sensep vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSvcm1pn vcm f1 cm1_top_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSvcm1pp cm1_top_p f1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSctrl1pn cm_control f2 cm1_bottom_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSctrl1pp cm1_bottom_p f2b cm_control vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSref1pn cm_reference f1 cm1_bottom_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSref1pp cm1_bottom_p f1b cm_reference vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XCcm1n cm1_top_n cm1_bottom_n cap_cmim w=7.5e-6 l=7.5e-6 m=3
XSsense1nn sensen f2 cm1_top_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSsense1np cm1_top_n f2b sensen vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSvcm1nn vcm f1 cm1_top_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSvcm1np cm1_top_n f1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSctrl1nn cm_control f2 cm1_bottom_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSctrl1np cm1_bottom_n f2b cm_control vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSref1nn cm_reference f1 cm1_bottom_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSref1np cm1_bottom_n f1b cm_reference vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XCcm2p cm2_top_p cm2_bottom_p cap_cmim w=7.5e-6 l=7.5e-6 m=3
XSsense2pn sensep f1 cm2_top_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSsense2pp cm2_top_p f1b sensep vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSvcm2pn vcm f2 cm2_top_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSvcm2pp cm2_top_p f2b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSctrl2pn cm_control f1 cm2_bottom_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSctrl2pp cm2_bottom_p f1b cm_control vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSref2pn cm_reference f2 cm2_bottom_p vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSref2pp cm2_bottom_p f2b cm_reference vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XCcm2n cm2_top_n cm2_bottom_n cap_cmim w=7.5e-6 l=7.5e-6 m=3
XSsense2nn sensen f1 cm2_top_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSsense2np cm2_top_n f1b sensen vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSvcm2nn vcm f2 cm2_top_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSvcm2np cm2_top_n f2b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSctrl2nn cm_control f1 cm2_bottom_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSctrl2np cm2_bottom_n f1b cm_control vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XSref2nn cm_reference f2 cm2_bottom_n vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XSref2np cm2_bottom_n f2b cm_reference vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
.ends
