// Offset calibration search
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_sw,
    input  logic       sign,
    output logic [5:0] trim,
    output logic       cal,
    output logic       az,
    output logic       boost,
    output logic       sw_en,
    output logic       done
);

    localparam int SETTLE = 2;
    localparam int BITS = 6;
    localparam int LAST = SETTLE + 4 * BITS;

    logic [4:0] step;
    logic second;
    logic [5:0] code_quiet;
    logic [5:0] code_track;
    logic [1:0] sign_sync;
    logic [1:0] enable_sync;
    logic [2:0] bit_index;
    logic [1:0] phase;

    assign bit_index = 3'(5 - (step - SETTLE) / 4);
    assign phase = 2'((step - SETTLE) % 4);

    // Synchronise the comparator sign
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sign_sync <= 2'b00;
        else sign_sync <= {sign_sync[0], sign};
    end

    // Synchronise en_sw
    // This pair has no reset: it samples en_sw during reset too, so the second search
    // already runs at the bias that en_sw selects.
    always_ff @(posedge clk) begin
        enable_sync <= {enable_sync[0], en_sw};
    end

    // Search at both bias levels, the one en_sw does not select first
    // A code found at one bias leaves up to 2.7 mV at the other, because the untrimmed offset and
    // a code's weight both move with the bias, so each level keeps a code of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            second <= 1'b0;
            trim <= 6'd32;
            code_quiet <= 6'd32;
            code_track <= 6'd32;
            cal <= 1'b0;
            az <= 1'b0;
            boost <= 1'b0;
            done <= 1'b0;
        end else if (!done) begin
            cal <= 1'b1;
            if (step == 5'd0) begin
                boost <= second ? !boost : !enable_sync[1];
            end
            if (step == 5'(SETTLE - 1)) begin
                trim <= 6'd32;
                az <= 1'b1;
            end else if (step >= 5'(SETTLE) && step < 5'(LAST)) begin
                case (phase)
                    2'd0: az <= 1'b0;
                    2'd3: begin
                        // Clear the trial bit when the output went high
                        if (sign_sync[1]) trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            az <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
            if (step == 5'(LAST)) begin
                if (boost) code_track <= trim;
                else code_quiet <= trim;
                if (second) begin
                    done <= 1'b1;
                    cal <= 1'b0;
                end
                second <= !second;
                step <= '0;
            end else begin
                step <= step + 5'd1;
            end
        end else if (enable_sync[1] != boost) begin
            // Follow en_sw with the bias and the code found at it
            boost <= enable_sync[1];
            trim <= enable_sync[1] ? code_track : code_quiet;
        end
    end

    assign sw_en = done & boost & en_sw;

endmodule
