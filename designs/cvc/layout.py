"""Converter cells"""

# The converter is netlisted for its benches; its layout comes later
CELLS = {"sky130": ("cvc", "ota")}
