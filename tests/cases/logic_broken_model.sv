// ------------------------------------------------------------
// logic_broken_model.sv   model source that must not compile
// ------------------------------------------------------------
module efuse_model (
    input real vdd
    output logic q );
endmodule
