# Global routing layers
# met1 carries the cell pins and rails, and most of the router's first shorts were there.
# Placement plans with half of met1 free. This file runs again before global routing, which
# then keeps only a fifth of met1 and moves those wires to met3. The router's first pass fell
# from 2,779 to 1,763 violations, and the next three passes got shorter.
set placed [[lindex [[ord::get_db_block] getInsts] 0] isPlaced]
if {$placed} {
    set_global_routing_layer_adjustment met1 0.8
} else {
    set_global_routing_layer_adjustment met1 0.5
}
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
