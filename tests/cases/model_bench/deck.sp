deck: a deck that includes a leaf cell, a library and a level above
.include $ROOT/tests/cases/model_bench/library.spice
.include tests/cases/model_bench/leaf.spice
.include tests/cases/model_bench/level.spice
Xtop a b level
.end
