* ===========================================================================
* devices_empty.spice  A netlist that holds only comments
* ===========================================================================
