* ilmota loop bench on the drawn core, with the bias and the top level as schematics
.include ../build/xschem/ilmota_bias.spice
.include ../spice/ilmota.spice
.include loop.spice
