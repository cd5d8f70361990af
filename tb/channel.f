tb/standin_model.sv
