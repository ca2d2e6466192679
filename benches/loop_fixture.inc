* driver with each loop broken at its probe, in the same harness as the product

.include ../build/loops/vcsel_driver.spice
.include harness.inc
