// BOORA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module boora_model(VDD, VSS, TRIM3, TRIM2, TRIM1, TRIM0, RESET_N);
    inout VDD, VSS, TRIM3, TRIM2, TRIM1, TRIM0, RESET_N;
    electrical VDD, VSS, TRIM3, TRIM2, TRIM1, TRIM0, RESET_N;
    electrical margin, delay1, delay2, delay3, delay4;

    // falling trip at TRIM = 0000, a polynomial in T - 27 C
    parameter real trip_27 = 1.600 from (0:inf);
    parameter real trip_tc1 = 0.0;
    parameter real trip_tc2 = 0.0;
    parameter real trip_tc3 = 0.0;
    parameter real trim_step = 7.4e-3;

    // hysteresis added while the supply reads low
    parameter real hyst_27 = 33e-3 from [0:inf);
    parameter real hyst_tc1 = 0.0;
    parameter real hyst_tc2 = 0.0;

    // response: a first-order lag of the supply margin, then a fixed delay
    parameter real lag = 0.5e-6 from (0:inf);
    parameter real delay_assert = 0.3e-6 from (0:inf);
    parameter real delay_release = 4e-6 from (0:inf);

    // hold: RESET_N is low below this supply
    parameter real hold_27 = 1.0 from (0:inf);
    parameter real hold_tc1 = 0.0;
    parameter real hold_tc2 = 0.0;
    parameter real hold_tc3 = 0.0;

    // comparator and output
    parameter real sense = 0.1e-3 from (0:inf);
    parameter real logic_width = 20e-3 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // Four equal lags in series stand in for the fixed delay. Their step response crosses one half
    // at 3.672 time constants (the median of an Erlang-4 distribution).
    localparam real erlang_median = 3.672;
    localparam real time_unit = 1e-6;

    real supply, dt, code, trip, hyst, hold_v, low, tau_assert, tau_release, target, powered;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // time constant of one delay stage, the assert one while its output rises
    analog function real stage_tau;
        input from_prev, here, t_up, t_down;
        real from_prev, here, t_up, t_down, up;
        begin
            up = 0.5 * (1 + tanh((from_prev - here) / 0.01));
            stage_tau = up * t_up + (1 - up) * t_down;
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);
        dt = $temperature - `P_CELSIUS0 - 27.0;

        // trim code, TRIM3 the sign bit
        code = -8 * level(V(TRIM3, VSS), 0.5 * supply, logic_width)
             + 4 * level(V(TRIM2, VSS), 0.5 * supply, logic_width)
             + 2 * level(V(TRIM1, VSS), 0.5 * supply, logic_width)
             + level(V(TRIM0, VSS), 0.5 * supply, logic_width);

        trip = trip_27 + trip_tc1 * dt + trip_tc2 * dt * dt + trip_tc3 * dt * dt * dt + trim_step * code;
        hyst = hyst_27 + hyst_tc1 * dt + hyst_tc2 * dt * dt;
        hold_v = hold_27 + hold_tc1 * dt + hold_tc2 * dt * dt + hold_tc3 * dt * dt * dt;

        // latch: the lagged margin sets low, and low adds the hysteresis to the trip
        low = 1 - level(V(margin), 0, sense);
        I(margin) <+ (V(margin) - (supply - trip - hyst * low)) * time_unit / lag;
        I(margin) <+ ddt(time_unit * V(margin));

        // delay, slow to release
        tau_assert = delay_assert / erlang_median;
        tau_release = delay_release / erlang_median;
        I(delay1) <+ (V(delay1) - low) * time_unit / stage_tau(low, V(delay1), tau_assert, tau_release);
        I(delay1) <+ ddt(time_unit * V(delay1));
        I(delay2) <+ (V(delay2) - V(delay1)) * time_unit / stage_tau(V(delay1), V(delay2), tau_assert, tau_release);
        I(delay2) <+ ddt(time_unit * V(delay2));
        I(delay3) <+ (V(delay3) - V(delay2)) * time_unit / stage_tau(V(delay2), V(delay3), tau_assert, tau_release);
        I(delay3) <+ ddt(time_unit * V(delay3));
        I(delay4) <+ (V(delay4) - V(delay3)) * time_unit / stage_tau(V(delay3), V(delay4), tau_assert, tau_release);
        I(delay4) <+ ddt(time_unit * V(delay4));

        // output, low below the hold threshold
        powered = level(supply, hold_v, logic_width);
        target = supply * powered * (1 - V(delay4));
        I(RESET_N, VSS) <+ (V(RESET_N, VSS) - target) / r_out;
    end
endmodule
