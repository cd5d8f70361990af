// hm_gauss.svh: the seeded normal generator that each block of the Heitrim
// model includes inside its own module body (one state a block, so the
// blocks' noise sequences do not depend on the order in which they draw).
// xorshift32 for uniforms, Box-Muller for a unit normal. The module that
// includes it declares `integer unsigned rng_state` and seeds it.
function automatic real rng_uniform();
  // xorshift32 (Marsaglia); the result lies strictly inside (0, 1)
  rng_state = rng_state ^ (rng_state << 13);
  rng_state = rng_state ^ (rng_state >> 17);
  rng_state = rng_state ^ (rng_state << 5);
  return (rng_state + 0.5) / 4294967296.0;
endfunction

function automatic real rng_gauss();
  real u1, u2;
  u1 = rng_uniform();
  u2 = rng_uniform();
  return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
endfunction
