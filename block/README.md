# nelvet routed block

The block is where the cells are placed and routed together, and it grows with the library until it is the 2-bit dual-rail NCL ripple adder. Its first stage is the adder's input register: a 2-bit dual-rail NCL register with its completion and handshake, built from the cells drawn so far. `nelvet_block.v` is the netlist, written directly in our cells rather than synthesised, and `make block` places and routes it with OpenROAD-flow-scripts on the `nelvet7t` rows (the repository's README says how).

## Ports

| port | direction | meaning |
|---|---|---|
| `d0_t`, `d0_f` | in | bit 0, dual-rail: `d0_t` high is DATA 1, `d0_f` high is DATA 0, both low is NULL |
| `d1_t`, `d1_f` | in | bit 1, the same way |
| `ack_in` | in | completion of the next stage: high once it holds DATA, low once it holds NULL |
| `q0_t`, `q0_f`, `q1_t`, `q1_f` | out | the registered bits, dual-rail |
| `ack_out` | out | request to the previous stage: high asks for DATA, low asks for NULL |

Both rails of a pair must never be high together.

## Function

| instance | cell | role |
|---|---|---|
| `u_ki` | STINV_1 | conditions `ack_in` into the request `ki` (`ki = !ack_in`), so a slow or noisy edge from outside passes the Schmitt input first |
| `u_reg0_t`, `u_reg0_f`, `u_reg1_t`, `u_reg1_f` | TH22_1 | one per rail: the rail goes high when its input rail and `ki` are both high, and low when both are low |
| `u_done0`, `u_done1` | TH23W2_1 with B and C tied | per-bit completion, A + B, the OR of the bit's two rails; it stands in for TH12_1 until that cell is drawn |
| `u_done` | TH22_1 | joins the two bits: high once both hold DATA, low once both are NULL |
| `u_ack` | INV_1 | `ack_out = !done` |

The register passes DATA only while the next stage asks for it (`ack_in` low) and NULL only while the next stage asks for NULL (`ack_in` high). Otherwise each TH22_1 holds. `block/function.toml` states the function for the testbench: `q0` and `q1` carry the DATA values of `d0` and `d1`.

## Handshake

The block follows the four-phase NCL handshake with both of its neighbours:

1. With `ack_in` low, the previous stage puts DATA on `d0` and `d1`.
2. The register passes it, both bits complete, and `ack_out` falls.
3. The next stage takes the DATA and raises `ack_in`. The previous stage, seeing `ack_out` low, returns its outputs to NULL.
4. The register passes NULL, both completions fall, and `ack_out` rises. The next stage lowers `ack_in` when it holds NULL itself, and the cycle starts again.

The register has no reset. At power-up it is cleared by NULL on the inputs with `ack_in` high, as a next stage that holds DATA leaves it.

`benches/handshake.py` runs the routed netlist (`build/block/6_final.v`) in Icarus Verilog with the cells' Verilog models and their specify delays. It plays both neighbours through the clear, every DATA value of the two bits in turn, and orderings that test the hold and the completion. NULL arrives before `ack_in` rises and DATA before it falls, once with every true rail and once with every false rail, and each bit in turn arrives last and leaves last, which must hold `ack_out` until it does (46 phases in all). After each phase the outputs and `ack_out` are compared with the written netlist evaluated gate by gate from `cells/cells.toml`, and the written netlist is held to the function and to the handshake: an output pair goes to DATA only while `ack_in` is low and to NULL only while it is high, and `ack_out` falls exactly when every output pair holds DATA and rises exactly when every one is NULL. Each wait is a bound of steps, each one and a half times the slowest specify delay, and an acknowledge that does not come within it fails. `benches/block_netlist.py` first compares the routed netlist with the written one, instance by instance and net by net, leaving out taps and fillers.

## Flow settings

| file | purpose |
|---|---|
| `config.mk` | the design's flow configuration: the netlist in place of synthesis, the die, and the steps that are skipped |
| `nelvet_block.sdc` | empty, because the block has no clock |
| `as_written.tcl` | replaces the resizer's repair steps, which stop on a library with no buffer, with a check that no net breaks its slew or capacitance limit |
| `dont_touch.tcl` | marks every instance and signal net dont_touch once the power grid has joined their supply pins |
| `no_clock.tcl` | replaces clock tree synthesis with a message, because the block has no clock, and refuses an SDC with a clock |
| `platform/` | the platform's own files: flow settings, tap placement, power grid, routing layers and the default via |

The die is 8 rows of 121 sites. With taps every 13.8 um in the checkerboard that the kit's own platform uses, the first and last rows have only 30 sites between taps, and the wide cells (31 to 36 sites) fit only the inner rows. The power grid puts the met1 rails on every row at the 2.38 um pitch and straps them with met4 every 20.24 um.
