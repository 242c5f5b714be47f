* bench references and logic inputs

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
