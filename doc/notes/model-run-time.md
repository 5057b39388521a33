# Model: the model bench took minutes in Icarus

The first version of model/tb_model.sv took 194 s to run its records (ramp of 10,240 conversions,
sines of 64 and 4,096 conversions, 128 code centres with both sequences) on the ideal parameters,
against a target of 10 s of one core for compile and run.

Two causes added up. The slice used the RTL sequencer, whose combinational block calls the
element table's candidate functions for all four outcomes at every capture, so the sequencer
alone took about 6.5 ms a conversion with varying inputs. The analog model was written as loops
over elements and small functions, and this Icarus spends about 1.5 us on a loop step, about
4 us on a function call and about 0.25 us on a simple statement of real variables, so a conversion
cost about 2 ms of the analog model on top.

The model bench now runs a behavioural sequencer that tables the same package functions once at
the start (the logic bench keeps the RTL). The analog model tables each class's top-plate share by
its six state bits, keeps one transient for each DAC's differential and class, writes its hot
expressions as macros, and schedules with delayed non-blocking assignments instead of forked
tasks. The same bench then compiled and ran in 6.5 to 8.7 s on this machine, shared with other
simulations (`iverilog -g2012 -s tb_model ...` then `vvp -n`, on tests/cases/model_params_ideal.txt
and on params.txt files from model/params.py runs at tt and ss_cold, nominal seed).
