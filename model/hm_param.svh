// hm_param.svh: reading a real parameter from a plusarg, "+NAME=VALUE",
// with a default (typical) when it is not given. Included in each block.
function automatic real param_real(input string name, input real dflt);
  real v;
  if ($value$plusargs({name, "=%f"}, v)) return v;
  return dflt;
endfunction
