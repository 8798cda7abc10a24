# CMFB amplifier loads at crossed corners

The headroom bench at the crossed corners of benches/sweeps/crossed.toml read -169 mV at fs (fast PMOS, slow NMOS), 1.62 V and 125 °C, and -21.6 mV at ff, 1.62 V and 125 °C, after the boosters had been resized for those corners. The CMFB error amplifier's input pair (xea, xeb) set both figures.

The pair's gates sit one lvt follower below the output common mode and the reference, about 0.3 V above ground at 1.62 V, so its common source is only one PMOS VSG higher. Its drains sat on diode-connected standard NMOS loads, whose VGS is largest with slow NMOS, and at fs the pair was left with less VDS than its saturation voltage.

The loads xla and xlb and the output mirror xmo are now nfet_01v8_lvt of the same size, so the mirror ratio and the loop gain are unchanged. The headroom bench then read -82 mV at fs and 125 °C (xeb still), 11 mV at ff, 1.62 V and 125 °C (now the core's NMOS cascodes), and 88, 70, 66 and 67 mV at tt, ss_cold, ss_hot and ff_hot. The loops, noise, start-up, wake-up and power-down benches stayed met at the locked corners (CMFB margin 75.8 to 79.5°, noise 8.6 to 11.7 nV/rtHz, power-down 0.065 uA at ff_hot).

The output window of the whole stack at fs, 1.62 V and 125 °C stays too narrow for ±0.25 V a side, and both crossed corners are listed as open.
