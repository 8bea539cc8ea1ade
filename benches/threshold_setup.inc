* threshold at 1 ke-: trip level and gain, then the 50 % point of a 1.0 ke- hit
.include benches/trip_setup.inc
.include benches/half_point.inc
