// ==============================================================================
// celem2rn_1_bench.v   reset, recovery and removal of the celem2rn_1 model
// ==============================================================================
// The limits come as macros from the model's $recrem lines, in ns. Each race
// is run 1 ps inside and 1 ps outside its limit.

`timescale 1ns / 1ps

module bench;
    reg A = 0, B = 0, RN = 0;
    wire Q;
    reg noted;
    integer misses = 0;

    celem2rn_1 element (Q, A, B, RN);

    task expect_state(input value, input flipped, input [8*24-1:0] step);
        begin
            if ((value !== 1'bx && Q !== value) || (element.notifier ^ noted) !== flipped) begin
                $display("MISMATCH %0s at %t: Q=%b notifier %b, was %b", step, $time, Q, element.notifier, noted);
                misses = misses + 1;
            end
            noted = element.notifier;
        end
    endtask

    // From A = B = 1 with RN low, RN rises at a lead of lead ns on the fall of the side given.
    task race(input side_is_a, input real lead);
        begin
            RN = 0; A = 1; B = 1;
            #2;
            noted = element.notifier;
            if (lead >= 0) begin
                RN = 1;
                #(lead);
                if (side_is_a) A = 0; else B = 0;
            end else begin
                if (side_is_a) A = 0; else B = 0;
                #(-lead);
                RN = 1;
            end
            #2;
        end
    endtask

    initial begin
        #2 noted = element.notifier;

        // Reset and release
        A = 1; #1 B = 1; #2 expect_state(0, 0, "held in reset");
        RN = 1; #2 expect_state(1, 0, "released");
        RN = 0; #2 expect_state(0, 0, "reset from Q = 1");
        A = 0; #1 A = 1; #2 expect_state(0, 0, "A moves in reset");

        // Recovery and removal against A
        race(1, (`RECOVERY_A) + 0.001); expect_state(1, 0, "recovery of A met");
        race(1, (`RECOVERY_A) - 0.001); expect_state(1'bx, 1, "recovery of A missed");
        race(1, -(`REMOVAL_A) - 0.001); expect_state(0, 0, "removal of A met");
        race(1, -(`REMOVAL_A) + 0.001); expect_state(1'bx, 1, "removal of A missed");

        // Recovery and removal against B
        race(0, (`RECOVERY_B) + 0.001); expect_state(1, 0, "recovery of B met");
        race(0, (`RECOVERY_B) - 0.001); expect_state(1'bx, 1, "recovery of B missed");
        race(0, -(`REMOVAL_B) - 0.001); expect_state(0, 0, "removal of B met");
        race(0, -(`REMOVAL_B) + 0.001); expect_state(1'bx, 1, "removal of B missed");

        // A side input low, from which the edges do not race
        RN = 0; A = 1; B = 0; #2 noted = element.notifier;
        RN = 1; #0.001 A = 0; #2 expect_state(0, 0, "A falls with B low");

        $display("DONE misses=%0d", misses);
        $finish;
    end
endmodule
