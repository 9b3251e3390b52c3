* the comparator's trip: the level of vin at which the node named by trip_node crosses half VDD rising, left in
* the vector level, with the fine sweep as the current plot. The deck sets trip_node before it includes this.
* every dc point needs gmin stepping on the extracted core, so the sweeps are short: 2 mV steps, then 0.1 mV steps
* within 2 mV of the trip
dc vin 0.86 0.94 2m
let half = 0.5 * v(vdd)[0]
meas dc coarse find v(in) when v($trip_node)=$&half rise=1
let low = coarse - 0.002
let high = coarse + 0.002
dc vin $&low $&high 0.1m
let half = 0.5 * v(vdd)[0]
meas dc level find v(in) when v($trip_node)=$&half rise=1
