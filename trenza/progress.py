import time

_stream = None
_started = None


def enable(stream):
    global _stream, _started
    _stream, _started = stream, time.monotonic()


def disable():
    global _stream
    _stream = None


def say(message):
    """A progress line with the seconds since the command started; silent unless a command enabled it."""
    if _stream is None:
        return
    print(f"[{time.monotonic() - _started:6.1f} s] {message}", file=_stream, flush=True)
