* alamon on its bench
.include irradiated_sensors.spice
.include ../cells/readout.spice

* references
vref_source vref_source 0 2.4
rvref vref_source vref 1k
cvref vref 0 10p
iref iref 0 1u
riref iref 0 100meg
ciref iref 0 1p

* logic inputs through 1 kohm
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k
rpd pd_source pd 1k
rtest test_source test 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* macro and sensors
xdut vdd 0 vccd vref iref sel1 sel0 pd test trim2 trim1 trim0 vo atb_force atb_sense
+ s1 g1 s2 g2 s3 g3 s4 g4 readout
xsensors s1 g1 s2 g2 s3 g3 s4 g4 0 irradiated_sensors dose={dose}

* VO load
cload vo 0 10p
rload vo 0 10meg
