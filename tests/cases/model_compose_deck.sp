* Stand-in deck for the model bench's composition: its own defaults lose to the corner's

.param vdd=0.55 fclk=250k
.csparam fclk={fclk}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include model_compose_parts.spice

vsupply supply 0 {vdd}
xcore supply 0 tahboost_core
xkept supply 0 kept

.control
op
let vdd_run = v(supply)
let fclk_run = fclk
let core_current_ua = -1e6*i(vsupply) - 0.5
print vdd_run fclk_run core_current_ua
.endc

.end
