.subckt lagrailwatch vdd vss vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n

xbias pbias nbias bias_ok vdd vss lgw_bias

xcore vref trim4 trim3 trim2 trim1 trim0 hyst_sel hyst_on preset_int en pbias nbias cmp_good vdd vss lgw_core

xdeglitch cmp_good en preset por_ok pbias nbias bor_good hyst_on preset_int vdd vss lgw_deglitch

xpor vref bias_ok pbias nbias por_ok vdd vss lgw_por

xreset por_ok bor_good en cmp_good rst_n por_n cmp_out vdd vss lgw_reset

* estimated wire loads
Cwire_pbias pbias vss 60f
Cwire_nbias nbias vss 40f
Cwire_cmp_good cmp_good vss 8f
Cwire_hyst_on hyst_on vss 6f
Cwire_preset_int preset_int vss 6f
Cwire_bor_good bor_good vss 6f
Cwire_por_ok por_ok vss 8f
Cwire_bias_ok bias_ok vss 4f

.ends lagrailwatch
