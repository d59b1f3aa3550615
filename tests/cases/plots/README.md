# Tuning-curve case

osc_tt holds bands.txt and held.txt exactly as benches/osc.sp wrote them at tt, from
`signoff sim signoff/wicta.toml osc --corner tt` on the commit that added the band tables to the deck.
The same run printed fmax_ghz = 1.75023, fmin_ghz = 1.42430 and band_1g6 = 12.
