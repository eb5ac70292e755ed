* ==============================================================================
* code.spice              CODE pins from the vector output_code
* ==============================================================================
.control
let code_select = output_code + 0.5
alter vcode_sel dc = $&code_select
.endc
