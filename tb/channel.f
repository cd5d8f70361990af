# The channel under tb/tb_trim.sv: this file's one line that is not a
# comment (tb/logic.sh reads it): the real-number model of the channel.
# A stand-in (a second-order loop with the offset and the trim) ran the
# bench before the model landed: commit 0b23139.
+incdir+model +libdir+model +libext+.sv model/heitrim_model.sv
