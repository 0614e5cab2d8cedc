# 32 words of 4 bits in one block of 16 rows by 8 columns, for the layout read-back
contents = "tests/cases/dump_16x8.rom"
split = 2
blocks = 1
precharge_fingers = 10
driver_fingers = 4
