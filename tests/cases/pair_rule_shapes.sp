Pair deck count rule on drawn raw_n shapes
* 1 clean pair, 2 second dip only to 0.35 of the supply, 3 second dip under a
* quarter for 0.1 ns, 4 gap only to half supply, 5 single fall, 6 gap above
* three quarters for 0.1 ns, 7 first dip under a quarter for 0.1 ns, then clean
vdd vdd 0 1.8
vshape1 r1 0 pwl(0 1.8 5n 1.8 5.05n 0 8n 0 8.05n 1.8 10n 1.8 10.05n 0 13n 0 13.05n 1.8)
vshape2 r2 0 pwl(0 1.8 5n 1.8 5.05n 0 8n 0 8.05n 1.8 10n 1.8 10.1n 0.63 10.5n 0.63 10.6n 1.8)
vshape3 r3 0 pwl(0 1.8 5n 1.8 5.05n 0 8n 0 8.05n 1.8 10n 1.8 10.1n 0 10.2n 0 10.3n 1.8)
vshape4 r4 0 pwl(0 1.8 5n 1.8 5.05n 0 8n 0 8.1n 0.9 8.3n 0.9 8.4n 0 13n 0 13.05n 1.8)
vshape5 r5 0 pwl(0 1.8 5n 1.8 5.05n 0 8n 0 8.05n 1.8)
vshape6 r6 0 pwl(0 1.8 5n 1.8 5.05n 0 8n 0 8.05n 1.8 8.15n 1.8 8.2n 0 13n 0 13.05n 1.8)
vshape7 r7 0 pwl(0 1.8 5n 1.8 5.1n 0 5.2n 0 5.3n 1.8 10n 1.8 10.05n 0 13n 0 13.05n 1.8)
