# variation.tcl - (being written)
namespace eval variation {}
