this is not a schematic
