* Loncaf analog top: one MO-CCCFTA (follower and OTA), two grounded MIM
* capacitors, bias bank and wake-up network. The f node is the pin in.
.subckt loncaf vdd vss in out iref trim0 trim1 trim2 bias_en rep_en clamp pd vdd_ok

* bias bank, pedestal sink on the f node
Xbias iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep in vrf vrz vdd vss loncaf_bias

* filter core
Xcf in z vrf ibp_cf ibn_cf vdd vss loncaf_cf
Xota z vrz in out isn_ota isp_ota vdd vss loncaf_ota
Xcaps in z vss loncaf_caps

* precharge
Xwake in z vrf vrz ibp_rep ibn_rep rep_en clamp vdd vss loncaf_wake

* vdd-good detector, holds the sequencer in reset
Xvdet pd vdd_ok vdd vss loncaf_vdet

* Wire loads between blocks, estimated from a floorplan with the capacitor
* array on the left, the follower and the OTA in a column to its right with
* their left-edge ports on one channel, and the bias bank and the wake-up
* network beyond them. Lengths of metal2 at 0.08 fF/um. The wiring inside the
* drawn blocks comes with their extraction.
* f runs from the array's left spine under the array to the channel (about
* 500 um). z, vrf and vrz are about 250 um, the follower's bias lines and the
* sequencer's lines 200 um, the OTA's and the replicas' bias lines and out 150 um.
Cw_in in vss 40f
Cw_z z vss 20f
Cw_out out vss 12f
Cw_vrf vrf vss 20f
Cw_vrz vrz vss 20f
Cw_ibp_cf ibp_cf vss 16f
Cw_ibn_cf ibn_cf vss 16f
Cw_isn isn_ota vss 12f
Cw_isp isp_ota vss 12f
Cw_ibp_rep ibp_rep vss 12f
Cw_ibn_rep ibn_rep vss 12f
Cw_iref iref vss 10f
Cw_bias_en bias_en vss 16f
Cw_rep_en rep_en vss 16f
Cw_clamp clamp vss 16f
Cw_pd pd vss 16f
Cw_vdd_ok vdd_ok vss 16f
.ends loncaf
