# The model bench's own part (benches/loop.tcl model): measure the blocks on transistors at the
# corner, fit the model, and run the cold start of every LO through the model with the logic.
namespace eval modelbench {}

proc modelbench::main {cfg} {
    error "the model bench (cold start through the model) is not built yet"
}
