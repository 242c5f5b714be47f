* alamon on its bench
.include irradiated_sensors.spice
.include ../cells/readout.spice
.include bench_sources.spice

* macro and sensors
xdut vdd 0 vccd vref iref sel1 sel0 pd test trim2 trim1 trim0 vo atb_force atb_sense
+ s1 s1 g1 s2 s2 g2 s3 s3 g3 s4 s4 g4 en readout
xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 irradiated_sensors dose={dose}

* VO load
cload vo 0 10p
rload vo 0 10meg
