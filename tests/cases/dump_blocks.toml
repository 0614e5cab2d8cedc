# 64 words of 4 bits in two blocks of 16 rows by 8 columns, for the layout read-back
contents = "tests/cases/dump_blocks.rom"
split = 2
blocks = 2
precharge_fingers = 10
driver_fingers = 4
