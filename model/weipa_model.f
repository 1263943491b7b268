model/weipa_model_noise.sv
model/weipa_model_text.sv
model/weipa_model_sampler.sv
model/weipa_model_stage.sv
model/weipa_model_flash.sv
model/weipa_model.sv
rtl/weipa_ctrl.sv
model/weipa_model_macro.sv
