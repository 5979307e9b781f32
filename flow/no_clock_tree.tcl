# hit_n drives the four flip-flops' clock pins itself. A tree of buffers on
# it would switch at the hit rate for no gain in skew, so the stock flow's
# clock tree step is left out.
proc clock_tree_synthesis {args} {
  puts "clock_tree_synthesis left out: hit_n drives the flip-flops directly"
}
