PRBS word loop in always_comb made the block sensitive to itself
================================================================

The generator first built its 32-bit word in an ``always_comb`` loop that shifted a local
state variable 32 times. Icarus 13 compiled it only with "constant selects in always_*
processes are not fully supported" for every tap, and made the block sensitive to the
variable that it writes, so each evaluation could wake it again. The loop now sits in two
automatic functions (word and next state), used by continuous assignments. Verilator and
Yosys read both forms without a remark.
