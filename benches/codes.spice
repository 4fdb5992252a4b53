* Static trim code and swap, driven through 1 kohm as from the tester's logic.
btrim6 trim6_source 0 v = v(vdd_source)*(floor(trim/64) - 2*floor(trim/128))
btrim5 trim5_source 0 v = v(vdd_source)*(floor(trim/32) - 2*floor(trim/64))
btrim4 trim4_source 0 v = v(vdd_source)*(floor(trim/16) - 2*floor(trim/32))
btrim3 trim3_source 0 v = v(vdd_source)*(floor(trim/8) - 2*floor(trim/16))
btrim2 trim2_source 0 v = v(vdd_source)*(floor(trim/4) - 2*floor(trim/8))
btrim1 trim1_source 0 v = v(vdd_source)*(floor(trim/2) - 2*floor(trim/4))
btrim0 trim0_source 0 v = v(vdd_source)*(trim - 2*floor(trim/2))
bswap swap_source 0 v = v(vdd_source)*swap
rtrim6 trim6_source trim6 1k
rtrim5 trim5_source trim5 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rswap swap_source swap 1k
