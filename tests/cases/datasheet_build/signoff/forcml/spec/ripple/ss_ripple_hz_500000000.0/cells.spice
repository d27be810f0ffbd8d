* The cells of bench ripple
* pi_slice, extracted by the project
* pi_slice
.subckt pi_slice ip in
.ends pi_slice
