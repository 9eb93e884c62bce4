import resource


def bench_cpu_seconds():
    """CPU time of this process and of every child it has waited for, from rusage."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_bench_cpu():
    print(f"bench_cpu_s = {bench_cpu_seconds():.1f}", flush=True)
