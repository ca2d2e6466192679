* driver with its supplies, code pins, vcsel, dummy load and bandgap

.include ../spice/vcsel_driver.spice
.include harness.inc
