model/model_pkg.sv
model/delay_line.sv
model/rail_source.sv
model/ldo_model.sv
model/dco_model.sv
model/prescaler_model.sv
model/capture_model.sv
model/divider_model.sv
model/detector_model.sv
model/outgate_model.sv
model/amadco_checks.sv
model/amadco_model.sv
