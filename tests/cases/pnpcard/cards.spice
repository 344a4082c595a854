* Test input of tests/pnpcard.test: cards in the layout of the kit's models_bjt.spice
.subckt  t_plain c b e mult=1
.model t_plain_model pnp level = 1
+ tref = 30
+ is = '1.5e-018' nf = '1.05'
+ ne = 1.6444
+ tnf1 = 2e-006 tnf2 = -1e-006
.ends t_plain
.subckt  t_expression c b e mult=1
.model t_expression_model pnp level = 1
+ tref = 30
+ nf = '1.000*dknfpp5x'
+ tnf1 = 2e-006 tnf2 = -1e-006
.ends t_expression
.subckt  t_twice c b e mult=1
.model t_twice_model pnp level = 1
+ tref = 30 nf = 1.01
+ nf = 1.02 tnf1 = 0 tnf2 = 0
.ends t_twice
.subckt  t_no_tnf2 c b e mult=1
.model t_no_tnf2_model pnp level = 1
+ tref = 30 nf = 1.01 tnf1 = 0
.ends t_no_tnf2
.subckt  t_open c b e mult=1
.model t_open_model pnp level = 1
+ tref = 30 nf = 1.01 tnf1 = 0 tnf2 = 0
