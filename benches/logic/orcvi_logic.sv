// Test-access logic driving the real-number model's input mux, as in the macro.
module orcvi_logic (
    input  logic       rst_n,
    input  logic       test_clk,
    input  logic       test_en,
    input  logic       test_data,
    input  real        vin,
    input  real        vin2,
    input  real        vforce,
    input  real        vref810,
    input  real        vdd,
    input  real        temp_c,
    input  real        v_iout,
    input  logic [5:0] trim,
    input  logic       ch,
    output logic       test_mode,
    output logic [1:0] atest_sel,
    output real        iout
);

    orcvi_tap tap (
        .rst_n(rst_n),
        .test_clk(test_clk),
        .test_en(test_en),
        .test_data(test_data),
        .test_mode(test_mode),
        .atest_sel(atest_sel)
    );

    orcvi_model model (
        .vin(vin),
        .vin2(vin2),
        .vforce(vforce),
        .vref810(vref810),
        .vdd(vdd),
        .temp_c(temp_c),
        .v_iout(v_iout),
        .trim(trim),
        .test_mode(test_mode),
        .ch(ch),
        .iout(iout)
    );

endmodule
