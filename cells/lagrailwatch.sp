.subckt lagrailwatch vdd vss vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov

xbias pbias nbias bias_ok vdd vss lgw_bias

xcore vref trim4 trim3 trim2 trim1 trim0 hyst_sel hyst_on preset_int en pbias nbias cmp_good vdd vss lgw_core

* the brown-out deglitch clears to bad
xdeglitch cmp_good en preset por_ok pbias nbias vss bor_good hyst_on preset_int vdd vss lgw_deglitch

* overvoltage path
* Both cores take the first deglitch's preset_int. The second deglitch clears to not over, so ov
* waits one full delay of over after por_ok rises, and its smaller capacitor keeps the surge
* response within 1 us, since the delay grows with the rail.
xovcore vref ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ov_hyst_on preset_int en pbias nbias ov_good vdd vss
+ lgw_ovcore
xovdeglitch ov_good en preset por_ok pbias nbias vdd ov_ok ov_hyst_on ov_preset_int vdd vss lgw_deglitch
+ delay_side=4.2

xpor vref bias_ok pbias nbias por_ok vdd vss lgw_por

xreset por_ok bor_good en cmp_good ov_ok ov_good rst_n por_n cmp_out ov ovcmp_out vdd vss lgw_reset

* estimated wire loads
Cwire_pbias pbias vss 80f
Cwire_nbias nbias vss 55f
Cwire_cmp_good cmp_good vss 8f
Cwire_hyst_on hyst_on vss 6f
Cwire_preset_int preset_int vss 10f
Cwire_bor_good bor_good vss 6f
Cwire_por_ok por_ok vss 10f
Cwire_bias_ok bias_ok vss 4f
Cwire_ov_good ov_good vss 8f
Cwire_ov_hyst_on ov_hyst_on vss 6f
Cwire_ov_ok ov_ok vss 6f
Cwire_ov_preset_int ov_preset_int vss 2f

.ends lagrailwatch
