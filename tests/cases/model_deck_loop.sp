* deck that includes itself
.include model_deck_loop.sp
.end
