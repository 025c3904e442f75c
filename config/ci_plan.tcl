# The core-minute plan of CI, read by bin/ci-time.
#
# ngspice_core_min: of the 120 core-minutes that 60 minutes on two cores
# give, what ngspice may take (the specification's 100); the rest is Tcl,
# Yosys, OpenSTA, signoff and the tests.
# parts: the runs that later parts of the brief add to CI, each
# {name decks cost basis}. decks is a count, or {PATTERN FACTOR}: FACTOR
# times the runs of this CI whose runs.log label matches one of the glob
# patterns in PATTERN (separated by |). cost is seconds a deck, or such
# patterns, whose runs' median wall time is taken.
dict create \
    ngspice_core_min 100 \
    text "The later parts of the brief add these runs to CI. The corners repeat the cells and the macro at tt_n40C_1v80 and tt_125C_1v80; their in-situ states cannot be taken once at 25 C for every corner, because at 125 C the standby run's leaf instances regroup (78 states against 66 at 25 C, 710 instances regrouped; reports/macro_form_tt_025C_1v80.md, section In-situ states at the corner temperatures), so each corner runs its own whole-macro runs and leaf decks. The macro sigma needs at least 20 whole-macro samples in standby. The block runs its cells' states and a block Monte Carlo." \
    parts {
        {{cells at tt_n40C_1v80 and tt_125C_1v80} {{gmin study decks} 2} {gmin study decks} {as many decks as the cells' gmin study here, at each corner}}
        {{macro whole runs at two more corners} {{macro gmin study|macro direct runs|whole-macro runs*} 2} {macro direct runs} {the CI sample's whole-macro runs, at each corner}}
        {{macro leaf decks at two more corners} {{leaf decks*|array item} 2} {leaf decks*} {the leaf decks here, at each corner}}
        {{macro sigma: whole-macro samples in standby} 20 {macro direct runs} {at least 20 samples, one deck a sample}}
        {{block: cell states and block Monte Carlo} 200 {gmin study decks} {about 200 cell decks}}
    }
