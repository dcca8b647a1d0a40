* 1.5-bit bit cell: 2x mirror, two-unit dac and two latched comparators
* lo = (I(iin) < +5 uA), hi = (I(iin) < -5 uA), out of iout: -2 I(iin) - 20 uA (lo + hi - 1)

.subckt bitcell vdda vssa iin iout strobe lo hi ibias_mirror ibias_dac
xmirror vdda vssa iin iout cmp_lo cmp_hi ibias_mirror mirror2x
xcomp_lo vdda vssa cmp_lo strobe lo lob comparator
xcomp_hi vdda vssa cmp_hi strobe hi hib comparator

* the unused unit is dumped to ground
xdac vdda vssa iout vssa lo lob hi hib ibias_dac dac
.ends bitcell
