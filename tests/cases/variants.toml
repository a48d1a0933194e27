kind = "cells"
kit = "ihp-sg13g2"
name = "variants"

[library]
cells = ["C4TEST"]
layout = "build/variants/gds/{cell}.gds"
schematic = "build/variants/cdl/{cell}.cdl"
