// ============================================================================
// equiv_tb.sv              RTL against the flow's gate netlist, every input
// ============================================================================
`timescale 1ns / 1ps

module equiv_tb;

  logic VA, VB, EN;
  wire  rtl_vmix, gate_vmix;
  integer mismatches;

  gadmora_mixer       rtl  (.VA(VA), .VB(VB), .EN(EN), .VMIX(rtl_vmix));
  gadmora_mixer_gates gate (.VA(VA), .VB(VB), .EN(EN), .VMIX(gate_vmix));

  initial begin
    mismatches = 0;
    for (int code = 0; code < 8; code++) begin
      {EN, VA, VB} = code[2:0];
      #1;
      if (gate_vmix !== rtl_vmix || $isunknown(rtl_vmix)) begin
        mismatches++;
        $display("mismatch: EN %b VA %b VB %b, RTL %b, gates %b", EN, VA, VB, rtl_vmix, gate_vmix);
      end
    end
    $display("equivalence mismatches %0d of 8", mismatches);
    $finish;
  end

endmodule
