// ============================================================================
// gadmora_mixer.sv         Comparator mixer held low while EN is low
// ============================================================================
// Combinational: VA and VB are asynchronous comparator outputs, so VMIX is
// asynchronous to any clock of the user.
module gadmora_mixer (
    input  logic VA,
    input  logic VB,
    input  logic EN,
    output logic VMIX
);

  assign VMIX = EN & ~(VA ^ VB);

endmodule
