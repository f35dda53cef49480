# Pelgrom cases

`curves_sg13_lv_nmos.txt` is the table that ngspice's `wrdata` wrote for one run of the Pelgrom deck
(`src/decks/pelgrom.sp`) with four sg13_lv_nmos instances, which the test reads as 1 um by 0.13 um
devices. `curves_three_columns.txt` is the same table with the fourth instance's column removed.
