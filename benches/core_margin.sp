* core start-up margin with schematic DAC and bank
* ----------------------------------------------------------------------------
* core_margin.sp    core bench for the drawn pair's own configuration
* ----------------------------------------------------------------------------
* The DAC and bank are not cells of this configuration, so their schematics
* are read here and the core bench runs on them unchanged.
.include $ROOT/ip/osc_tail_dac.spice
.include $ROOT/ip/osc_cap_bank.spice
.include $ROOT/benches/core.sp
.end
