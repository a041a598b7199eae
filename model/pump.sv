// Charge pump: the up and down intervals become charge packets at the measured currents.
`timescale 1ns / 1fs
module pump (
    input  logic up,
    input  logic dn,
    input  real  i_up_a,
    input  real  i_dn_a,
    input  real  up_share,          // of i_up_a while the bias and the gate lines wake up
    input  real  dn_share,
    output real  current            // into VCTRL
);

    always @(up or dn or i_up_a or i_dn_a or up_share or dn_share)
        current = (up ? i_up_a * up_share : 0.0) - (dn ? i_dn_a * dn_share : 0.0);

endmodule
