+ w=5 l=1
* garbled case: a continuation line before any card
