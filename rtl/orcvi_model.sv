// Real-number model of orcvi from its input pins to IOUT.
module orcvi_model #(
    // SUBTRACTOR, from the subtractor block run
    parameter real SubtractGain   = 1.0,    // (VSUB - VREFI) over (VIN - VREF810)
    parameter real OffsetV        = 0.0,    // input-referred offset, normal mode, CH low
    parameter real SubtractGain2  = 1.0,    // (VSUB - VREFI) over (VIN2 - VREF810)
    parameter real Offset2V       = 0.0,    // input-referred offset, normal mode, CH high
    parameter real ForceGain      = 1.0,    // the same through the VFORCE divider
    parameter real ForceOffsetV   = 0.0,    // input-referred offset, test mode

    // V-TO-I STAGE, from the mirror block run
    parameter real StageOffsetV   = 0.0,    // node A less VSUB, OTA2's own offset

    // PSEUDO-RESISTOR, from the pseudor block runs at 0, 27 and 70 C
    parameter real R32Ohm         = 1.0e6,  // at code 32, 27 C and 1.80 V
    parameter real RSlopePerK     = 0.0,
    parameter real RCurvePerK2    = 0.0,
    parameter real RSupplyPerV    = 0.0,    // from the runs at 1.62 and 1.98 V

    // TRIM DAC, from the trimdac block run
    parameter real K0             = 64.0,   // fixed units under the code

    // MIRROR, from the mirror block run against its node voltage
    parameter real MirrorRatio    = 1.0,    // IOUT over node A current, 0.45 V below VDD
    parameter real MirrorSlopePerV = 0.0,   // relative change per volt more of VDD - V(IOUT)
    parameter real HeadroomV      = 0.2     // VDD - V(IOUT) under which the mirror collapses
) (
    input  real        vin,
    input  real        vin2,
    input  real        vforce,
    input  real        vref810,
    input  real        vdd,
    input  real        temp_c,
    input  real        v_iout,     // voltage of the node that IOUT feeds
    input  logic [5:0] trim,
    input  logic       test_mode,
    input  logic       ch,         // 1 selects vin2 in normal mode
    output real        iout        // A, out of the pin
);

    localparam real TempNomC   = 27.0;
    localparam real VddNom     = 1.80;
    localparam real MirrorVsdV = 0.45;

    real vsub, dtemp, r_ohm, i_linear, i_node, room, ratio, mirror;

    // SELECTED INPUT LESS THE REFERENCE
    assign vsub = test_mode ? ForceGain * (vforce - vref810 + ForceOffsetV)
                : ch        ? SubtractGain2 * (vin2 - vref810 + Offset2V)
                :             SubtractGain * (vin - vref810 + OffsetV);

    // R(code, T) = R32(T) (K0 + 32) / (K0 + code)
    assign dtemp = temp_c - TempNomC;
    assign r_ohm = R32Ohm * (1.0 + RSlopePerK * dtemp + RCurvePerK2 * dtemp * dtemp)
                   * (1.0 + RSupplyPerV * (vdd - VddNom))
                   * (K0 + 32.0) / (K0 + real'(trim));

    // NODE A CURRENT, CLIPPED AT ZERO
    assign i_linear = (vsub + StageOffsetV) / r_ohm;
    assign i_node   = i_linear > 0.0 ? i_linear : 0.0;

    // MIRROR WITH ITS COMPLIANCE AND HEADROOM
    assign room   = vdd - v_iout;
    assign ratio  = MirrorRatio * (1.0 + MirrorSlopePerV * (room - MirrorVsdV));
    assign mirror = room <= 0.0      ? 0.0
                  : room < HeadroomV ? ratio * room / HeadroomV
                  : ratio;
    assign iout   = mirror * i_node;

endmodule
