// Wake counts for the wake measurement's tests, in the controller's form
module ilmota_ctrl #(
    // parameter int WAKE_FULL = 99
    parameter int WAKE_FULL = 15,
    parameter int WAKE_QUARTER = 19,  /* WAKE_QUARTER = 98 */
    parameter int WAKE_FULL_SC = 23,
    parameter int WAKE_QUARTER_SC = 27
) (
    input  logic clk
);
endmodule
