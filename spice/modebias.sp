* Mode mirror bank

.subckt modebias nbias mode b1i b1q b2i b2q b3i b3q vss

* Size the mirror cells
* Every half is one 4u/8u unit at 5 uA, the cell of the bias diode. Near weak inversion
* (VGS 0.40 to 0.47 V) a 0.30 V output still copies within 3%, which matters because a
* 4u/2u PMOS diode at 10 uA pulls the OTA pin down to 0.35 V at ss. The 2u/0.5u switch drops
* about 10 mV.

* Bias the section 1 I OTA
xmb1ibase b1i nbias vss vss sg13_lv_nmos w=4u l=8u
xmb1imode b1i_mode nbias vss vss sg13_lv_nmos w=4u l=8u
xsb1i b1i mode b1i_mode vss sg13_lv_nmos w=2u l=0.5u

* Bias the section 1 Q OTA
xmb1qbase b1q nbias vss vss sg13_lv_nmos w=4u l=8u
xmb1qmode b1q_mode nbias vss vss sg13_lv_nmos w=4u l=8u
xsb1q b1q mode b1q_mode vss sg13_lv_nmos w=2u l=0.5u

* Bias the section 2 I OTA
xmb2ibase b2i nbias vss vss sg13_lv_nmos w=4u l=8u
xmb2imode b2i_mode nbias vss vss sg13_lv_nmos w=4u l=8u
xsb2i b2i mode b2i_mode vss sg13_lv_nmos w=2u l=0.5u

* Bias the section 2 Q OTA
xmb2qbase b2q nbias vss vss sg13_lv_nmos w=4u l=8u
xmb2qmode b2q_mode nbias vss vss sg13_lv_nmos w=4u l=8u
xsb2q b2q mode b2q_mode vss sg13_lv_nmos w=2u l=0.5u

* Bias the section 3 I OTA
xmb3ibase b3i nbias vss vss sg13_lv_nmos w=4u l=8u
xmb3imode b3i_mode nbias vss vss sg13_lv_nmos w=4u l=8u
xsb3i b3i mode b3i_mode vss sg13_lv_nmos w=2u l=0.5u

* Bias the section 3 Q OTA
xmb3qbase b3q nbias vss vss sg13_lv_nmos w=4u l=8u
xmb3qmode b3q_mode nbias vss vss sg13_lv_nmos w=4u l=8u
xsb3q b3q mode b3q_mode vss sg13_lv_nmos w=2u l=0.5u

.ends modebias
