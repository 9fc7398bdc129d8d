"""The layout view: Magic extraction of the kit's GDS, netgen LVS against the kit's schematic
netlist, and the extracted subckt renamed to the schematic's ports and nets."""
