# Wire slice clock skew budget
# The largest difference, either way, between the ck125 and ck250 latencies at a slice's pins in the receive top.
# The slice's own timing holds its byte-to-word crossings over it (constraints.sdc): the held pair into the word
# register, which has about a byte period either side, and the word toggle on ck125 falling into its ck250
# samplers, a byte period shared between the slow corner's setup and the fast corner's hold. The flow bench fails a top whose trees put any slice beyond it, at slow or fast.
# Time in ns.
set slice_skew_budget 0.60
