# gm/ID cases

`iv_sg13_lv_nmos.txt` is the table that ngspice's `wrdata` wrote for one run of the gm/ID deck
(`src/decks/gmid.sp`) on sg13_lv_nmos at tt, on a coarse grid of 13 VGS by 3 VDS points. `iv_short.txt` is
the same table with its last row removed, and `iv_garbled.txt` the same with one number garbled.
