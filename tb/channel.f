# The channel under tb/tb_trim.sv: this file's one line that is not a
# comment (tb/logic.sh reads it). Until the model lands, the stand-in:
tb/standin_model.sv
# With model/ in the project, that line becomes:
# +incdir+model +libdir+model +libext+.sv model/heitrim_model.sv
