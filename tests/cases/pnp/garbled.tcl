# Test input of tests/pnp.test: a Tcl syntax error (an unclosed brace)
pnp_array {
    name t_pnp
