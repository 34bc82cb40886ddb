* Loncaf analog top: one MO-CCCFTA (follower and OTA), two grounded MIM
* capacitors, bias bank and wake-up network. The f node is the pin in.
.subckt loncaf vdd vss in out iref trim0 trim1 trim2 bias_en rep_en clamp

* bias bank, pedestal sink on the f node
Xbias iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep in vrf vrz vdd vss loncaf_bias

* filter core
Xcf in z vrf ibp_cf ibn_cf vdd vss loncaf_cf
Xota z vrz in out isn_ota isp_ota vdd vss loncaf_ota
Xcaps in z vss loncaf_caps

* precharge
Xwake in z vrf vrz ibp_rep ibn_rep rep_en clamp vdd vss loncaf_wake

* estimated wire loads until the core is drawn
Cw_in in vss 60f
Cw_z z vss 60f
Cw_out out vss 40f
Cw_vrf vrf vss 30f
Cw_vrz vrz vss 30f
Cw_ibp_cf ibp_cf vss 20f
Cw_ibn_cf ibn_cf vss 20f
Cw_isn isn_ota vss 20f
Cw_isp isp_ota vss 20f
Cw_ibp_rep ibp_rep vss 20f
Cw_ibn_rep ibn_rep vss 20f
Cw_iref iref vss 20f
Cw_bias_en bias_en vss 10f
Cw_rep_en rep_en vss 10f
Cw_clamp clamp vss 10f
.ends loncaf
