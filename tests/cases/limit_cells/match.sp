limit cells matching testbench

* every unit carries about 1 uA at tt, 27 C
vss vss 0 0

* nfet_01v8 pair, drains at one level
vnp_g np_g 0 0.7
vnp_d np_d 0 0.9
vnp_a np_d np_da 0
vnp_b np_d np_db 0
xnpair np_da np_db np_g np_g vss limit_nfet_pair

* nfet_01v8_lvt pair, drains at one level
vlp_g lp_g 0 0.625
vlp_d lp_d 0 0.9
vlp_a lp_d lp_da 0
vlp_b lp_d lp_db 0
xlpair lp_da lp_db lp_g lp_g vss limit_nfet_lvt_pair

* nfet_01v8 mirror, drains and outputs at one level so the cascodes carry nothing
vnm_g nm_g 0 0.7
vnm_vc nm_vc 0 1.2
vnm_d nm_d 0 0.9
vnm_1 nm_d nm_d1 0
vnm_2 nm_d nm_d2 0
vnm_3 nm_d nm_d3 0
vnm_4 nm_d nm_d4 0
xnmirror nm_g nm_vc nm_d1 nm_d2 nm_d3 nm_d4 nm_d nm_d nm_d nm_d vss limit_nfet_mirror

* its nfet_01v8_lvt cascodes with the mirror off and their sources held
* The source track of the one-unit reference carries half the current of the others, so the
* cascodes part as the bias rises: at ff_cold 0.08 % here, 0.17 % with 2.2 uA a unit at tt.
vnc_vc nc_vc 0 0.955
vnc_s nc_s 0 0.3
vnc_d nc_d 0 1.2
vnc_1 nc_d nc_out1 0
vnc_2 nc_d nc_out2 0
vnc_3 nc_d nc_out3 0
vnc_4 nc_d nc_out4 0
xncascode vss nc_vc nc_s nc_s nc_s nc_s nc_out1 nc_out2 nc_out3 nc_out4 vss limit_nfet_mirror

* nfet_01v8_lvt mirror, drains and outputs at one level
vlm_g lm_g 0 0.625
vlm_vc lm_vc 0 1.2
vlm_d lm_d 0 0.9
vlm_1 lm_d lm_d1 0
vlm_2 lm_d lm_d2 0
vlm_3 lm_d lm_d3 0
vlm_4 lm_d lm_d4 0
xlmirror lm_g lm_vc lm_d1 lm_d2 lm_d3 lm_d4 lm_d lm_d lm_d lm_d vss limit_nfet_lvt_mirror

* its nfet_01v8 cascodes with the mirror off and their sources held
vlc_vc lc_vc 0 1.05
vlc_s lc_s 0 0.3
vlc_d lc_d 0 1.2
vlc_1 lc_d lc_out1 0
vlc_2 lc_d lc_out2 0
vlc_3 lc_d lc_out3 0
vlc_4 lc_d lc_out4 0
xlcascode vss lc_vc lc_s lc_s lc_s lc_s lc_out1 lc_out2 lc_out3 lc_out4 vss limit_nfet_lvt_mirror

.control
set num_threads=1
op

* echo gives six significant digits, a resolution of about 0.001 %
let i_np_a = vnp_a#branch
let i_np_b = vnp_b#branch
let i_lp_a = vlp_a#branch
let i_lp_b = vlp_b#branch
echo match limit_nfet_pair M MA $&i_np_a
echo match limit_nfet_pair M MB $&i_np_b
echo match limit_nfet_lvt_pair M MA $&i_lp_a
echo match limit_nfet_lvt_pair M MB $&i_lp_b

* current per unit, because the reference has one unit and each output two
let i_nm_1 = vnm_1#branch
let i_nm_2 = vnm_2#branch / 2
let i_nm_3 = vnm_3#branch / 2
let i_nm_4 = vnm_4#branch / 2
let i_nc_1 = vnc_1#branch
let i_nc_2 = vnc_2#branch / 2
let i_nc_3 = vnc_3#branch / 2
let i_nc_4 = vnc_4#branch / 2
echo match limit_nfet_mirror M M1 $&i_nm_1
echo match limit_nfet_mirror M M2 $&i_nm_2
echo match limit_nfet_mirror M M3 $&i_nm_3
echo match limit_nfet_mirror M M4 $&i_nm_4
echo match limit_nfet_mirror MC MC1 $&i_nc_1
echo match limit_nfet_mirror MC MC2 $&i_nc_2
echo match limit_nfet_mirror MC MC3 $&i_nc_3
echo match limit_nfet_mirror MC MC4 $&i_nc_4
let i_lm_1 = vlm_1#branch
let i_lm_2 = vlm_2#branch / 2
let i_lm_3 = vlm_3#branch / 2
let i_lm_4 = vlm_4#branch / 2
let i_lc_1 = vlc_1#branch
let i_lc_2 = vlc_2#branch / 2
let i_lc_3 = vlc_3#branch / 2
let i_lc_4 = vlc_4#branch / 2
echo match limit_nfet_lvt_mirror M M1 $&i_lm_1
echo match limit_nfet_lvt_mirror M M2 $&i_lm_2
echo match limit_nfet_lvt_mirror M M3 $&i_lm_3
echo match limit_nfet_lvt_mirror M M4 $&i_lm_4
echo match limit_nfet_lvt_mirror MC MC1 $&i_lc_1
echo match limit_nfet_lvt_mirror MC MC2 $&i_lc_2
echo match limit_nfet_lvt_mirror MC MC3 $&i_lc_3
echo match limit_nfet_lvt_mirror MC MC4 $&i_lc_4
.endc

.end
