import textwrap


# Wraps a title at spaces until it is no wider than the given share of the figure,
# measured with the figure's own renderer and font, so a long run name never runs off
# the frame whatever the figure's size.
def fitted(figure, text, fontsize, share=0.96):
    if not text:
        return text
    renderer = figure.canvas.get_renderer()
    limit = share * figure.bbox.width
    probe = figure.text(0, 0, "", fontsize=fontsize)
    try:
        for width in range(len(text), 0, -1):
            wrapped = textwrap.fill(text, width, break_long_words=False, break_on_hyphens=False)
            probe.set_text(wrapped)
            if probe.get_window_extent(renderer).width <= limit:
                return wrapped
        return wrapped
    finally:
        probe.remove()
